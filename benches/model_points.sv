// Runs the real-number model at the operating points listed in a file and prints its figures.
module model_points;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real SETTLE_NS = 12000.0;  // 50 envelope periods and more
  localparam real AVERAGE_NS = 1000.0;

  // MODELS
  // bridge: the rect testbench (bridge, reservoir, resistor); clamp: the clamp testbench (bridge,
  // reservoir, limiter)
  real v_oc [2] = '{0.0, 0.0};
  real r_load [2] = '{0.0, 0.0};
  real no_load = 0.0;
  bit reset = 1'b1;
  real v_rect [2], i_rect [2], power_in [2], power_out [2];

  // neither has a regulator, so vout stays open
  /* verilator lint_off PINCONNECTEMPTY */
  babrect_model #(.WITH_LIMITER(0), .WITH_REGULATOR(0)) bridge (
    .v_oc(v_oc[0]), .r_load(r_load[0]), .i_load(no_load), .reset,
    .v_rect(v_rect[0]), .v_out(), .i_rect(i_rect[0]), .power_in(power_in[0]), .power_out(power_out[0]));
  babrect_model #(.WITH_REGULATOR(0)) clamp (
    .v_oc(v_oc[1]), .r_load(r_load[1]), .i_load(no_load), .reset,
    .v_rect(v_rect[1]), .v_out(), .i_rect(i_rect[1]), .power_in(power_in[1]), .power_out(power_out[1]));
  /* verilator lint_on PINCONNECTEMPTY */

  // ENVELOPE RUN
  // Carrier on over 0.5 us as in the testbenches, then the mean of VRECT and of the powers once settled.
  task automatic envelope(input bit which, input real amplitude, input real resistor,
                          output real v_mean, output real i_mean, output real efficiency);
    real v_sum, i_sum, in_sum, out_sum;
    int samples;
    reset = 1'b1;
    v_oc = '{0.0, 0.0};
    r_load = '{0.0, 0.0};
    #100ns;
    reset = 1'b0;
    r_load[which] = resistor;
    for (int step = 1; step <= 500; step++) begin
      v_oc[which] = amplitude * step / 500.0;
      #1ns;
    end
    #(SETTLE_NS * 1ns);
    v_sum = 0.0;
    i_sum = 0.0;
    in_sum = 0.0;
    out_sum = 0.0;
    samples = 0;
    repeat (int'(AVERAGE_NS)) begin
      #1ns;
      v_sum += v_rect[which];
      i_sum += i_rect[which];
      in_sum += power_in[which];
      out_sum += power_out[which];
      samples++;
    end
    v_mean = v_sum / samples;
    i_mean = i_sum / samples;
    efficiency = out_sum / in_sum;
  endtask

  // OPTIMUM LOADS
  // Log grid from 10 Ohm to 1 MOhm, then golden sections about the best grid point.
  task automatic figure(input bit current_fed, input real amplitude, input real resistor, input bit want_power,
                        output real value);
    real v_o, terminal, delivered;
    bridge.rectifier.steady_state(current_fed, amplitude, resistor, v_o, terminal, delivered);
    value = want_power ? v_o ** 2 / resistor : delivered / terminal;
  endtask

  task automatic optimum(input bit current_fed, input real amplitude, input bit want_power,
                         output real best_load, output real best);
    real low, high, a, b, fa, fb, value;
    localparam real GOLDEN = 0.6180339887;
    best_load = 10.0;
    best = -1.0;
    for (int k = 0; k <= 100; k++) begin
      figure(current_fed, amplitude, 10.0 * 10.0 ** (k / 20.0), want_power, value);
      if (value > best) begin
        best = value;
        best_load = 10.0 * 10.0 ** (k / 20.0);
      end
    end
    low = $ln(best_load) - $ln(10.0) / 20.0;
    high = $ln(best_load) + $ln(10.0) / 20.0;
    for (int k = 0; k < 40; k++) begin
      a = high - GOLDEN * (high - low);
      b = low + GOLDEN * (high - low);
      figure(current_fed, amplitude, $exp(a), want_power, fa);
      figure(current_fed, amplitude, $exp(b), want_power, fb);
      if (fa > fb) high = b; else low = a;
    end
    best_load = $exp((low + high) / 2.0);
    figure(current_fed, amplitude, best_load, want_power, best);
  endtask

  // POINTS
  // name kind amplitude resistor; kinds: bridge, clamp (envelope runs; resistor 0 leaves it
  // out), coil, stiff (steady state of the closure), coil_optimum, stiff_optimum (resistor unused)
  initial begin
    string points_name, out_name, line, name, kind;
    int points_file, out_file;
    real amplitude, resistor, v_mean, i_mean, efficiency, v_o, terminal, delivered, r_power, p_max, r_best, eta_best;
    if (!$value$plusargs("points=%s", points_name)) $fatal(1, "model_points: no +points=FILE");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "model_points: no +out=FILE");
    points_file = $fopen(points_name, "r");
    if (points_file == 0) $fatal(1, "model_points: cannot open %s", points_name);
    out_file = $fopen(out_name, "w");
    if (out_file == 0) $fatal(1, "model_points: cannot write %s", out_name);
    while (!$feof(points_file)) begin
      line = "";
      if ($fgets(line, points_file) == 0) break;
      if (model_parameters::comment(line)) continue;
      if (model_parameters::field_count(line) != 4) $fatal(1, "model_points: line '%s' has no four fields", line);
      name = model_parameters::field(line, 0);
      kind = model_parameters::field(line, 1);
      amplitude = model_parameters::number(model_parameters::field(line, 2), points_name);
      resistor = model_parameters::number(model_parameters::field(line, 3), points_name);
      // if rather than case: Icarus does not match a string against case items
      if (kind == "bridge" || kind == "clamp") begin
        envelope(kind == "clamp", amplitude, resistor, v_mean, i_mean, efficiency);
        $fdisplay(out_file, "%s vrect_v %.6g i_out_a %.6g eta %.6g", name, v_mean, i_mean, efficiency);
      end else if (kind == "coil" || kind == "stiff") begin
        bridge.rectifier.steady_state(kind == "coil", amplitude, resistor, v_o, terminal, delivered);
        $fdisplay(out_file, "%s vrect_v %.6g p_in_w %.6g p_out_w %.6g eta %.6g", name, v_o, terminal, delivered,
                  delivered / terminal);
      end else if (kind == "coil_optimum" || kind == "stiff_optimum") begin
        optimum(kind == "coil_optimum", amplitude, 1'b1, r_power, p_max);
        optimum(kind == "coil_optimum", amplitude, 1'b0, r_best, eta_best);
        $fdisplay(out_file, "%s r_power_ohm %.6g p_max_w %.6g r_eta_ohm %.6g eta_max %.6g", name, r_power, p_max,
                  r_best, eta_best);
      end else
        $fatal(1, "model_points: unknown kind %s", kind);
    end
    $fclose(points_file);
    $fclose(out_file);
    $finish;
  end

endmodule
