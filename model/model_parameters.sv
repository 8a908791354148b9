// Figures of the model's blocks, read from the file that the model testbench writes at one corner.
package model_parameters;

  timeunit 1ns;
  timeprecision 1ps;

  // One figure per line: a name and a value, or a name, an abscissa and a value for a table row.
  // A line starting with # is a comment.
  function automatic string file_name();
    string name;
    if (!$value$plusargs("model_params=%s", name))
      $fatal(1, "model: no parameter file given (+model_params=FILE)");
    return name;
  endfunction

  function automatic int open_file();
    int fd;
    fd = $fopen(file_name(), "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", file_name());
    return fd;
  endfunction

  function automatic bit finite(input real x);
    return x == x && x < 1.0e300 && x > -1.0e300;
  endfunction

  // LINES
  // Fields are split here rather than by $sscanf, whose count of matched fields differs
  // between simulators at the end of a line. Characters are compared by their ASCII codes,
  // because Icarus does not match a string's byte against a one-character literal.
  function automatic bit blank(input string line, input int k);
    return line[k] == 8'h20 || line[k] == 8'h09 || line[k] == 8'h0a || line[k] == 8'h0d;
  endfunction

  function automatic int field_count(input string line);
    int count;
    count = 0;
    for (int k = 0; k < line.len(); k++)
      if (!blank(line, k) && (k == 0 || blank(line, k - 1))) count++;
    return count;
  endfunction

  function automatic string field(input string line, input int wanted);
    int count, start;
    count = -1;
    start = -1;
    for (int k = 0; k <= line.len(); k++) begin
      if (k < line.len() && !blank(line, k) && (k == 0 || blank(line, k - 1))) begin
        count++;
        if (count == wanted) start = k;
      end
      if (start >= 0 && (k == line.len() || blank(line, k))) return line.substr(start, k - 1);
    end
    return "";
  endfunction

  function automatic real number(input string text, input string where);
    real value;
    for (int k = 0; k < text.len(); k++)
      if (!((text[k] >= 8'h30 && text[k] <= 8'h39) || text[k] == 8'h2e || text[k] == 8'h65 || text[k] == 8'h45
            || text[k] == 8'h2b || text[k] == 8'h2d))
        $fatal(1, "model: '%s' in %s is not a number", text, where);
    if (text.len() == 0 || $sscanf(text, "%f", value) != 1 || !finite(value))
      $fatal(1, "model: '%s' in %s is not a number", text, where);
    return value;
  endfunction

  function automatic bit comment(input string line);
    return field_count(line) == 0 || line[0] == 8'h23;
  endfunction

  // SCALARS
  function automatic real scalar(input string wanted);
    int fd;
    string line;
    real value;
    bit found;
    fd = open_file();
    found = 0;
    value = 0.0;
    while (!$feof(fd) && !found) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (comment(line)) continue;
      if (field(line, 0) == wanted) begin
        if (field_count(line) != 2) $fatal(1, "model: %s in %s is not a single value", wanted, file_name());
        value = number(field(line, 1), file_name());
        found = 1;
      end
    end
    $fclose(fd);
    if (!found) $fatal(1, "model: %s missing from %s", wanted, file_name());
    return value;
  endfunction

  // TABLES
  // Rows of a table come in rising order of their abscissa.
  function automatic int table_size(input string wanted);
    int fd, size;
    string line;
    real last, x;
    fd = open_file();
    size = 0;
    last = 0.0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (comment(line)) continue;
      if (field_count(line) == 3 && field(line, 0) == wanted) begin
        x = number(field(line, 1), file_name());
        void'(number(field(line, 2), file_name()));
        if (size > 0 && x <= last) $fatal(1, "model: table %s in %s does not rise", wanted, file_name());
        last = x;
        size++;
      end else if (field(line, 0) == wanted)
        $fatal(1, "model: %s in %s is not a table row", wanted, file_name());
    end
    $fclose(fd);
    if (size < 2) $fatal(1, "model: table %s in %s has %0d rows, 2 or more needed", wanted, file_name(), size);
    return size;
  endfunction

  function automatic real table_entry(input string wanted, input int row, input bit abscissa);
    int fd, index;
    string line;
    real result;
    fd = open_file();
    index = 0;
    result = 0.0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (comment(line)) continue;
      if (field_count(line) == 3 && field(line, 0) == wanted) begin
        if (index == row) result = number(field(line, abscissa ? 1 : 2), file_name());
        index++;
      end
    end
    $fclose(fd);
    return result;
  endfunction

endpackage
