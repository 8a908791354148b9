// Cross-coupled bridge on the carrier envelope, seen from the reservoir as a source behind an inductance.
module rectifier_model
  import bridge_equations::*;
#(
  parameter bit CURRENT_FED = 1'b1,     // series-tuned coil; 0 gives a stiff sine through the coil's resistance
  parameter int TABLE_ROWS = 32
) (
  input  real v_oc,                     // coil open-circuit amplitude, V
  input  real v_rect,                   // rectified node, V
  input  real i_rect,                   // envelope current into the reservoir, A
  output real v_source,                 // open-circuit VRECT at this amplitude
  output real r_source,
  output real l_source,
  output real g_leak,                   // off devices across VRECT
  output real power_in,                 // into the bridge's terminals
  output real power_out                 // out of VRECT, leak excluded
);

  timeunit 1ns;
  timeprecision 1ps;

  // DEVICE FIGURES
  // r_on over gate drive and r_off over drain voltage, both on the bridge's own devices
  real drive [TABLE_ROWS];
  real r_n_on_table [TABLE_ROWS];
  real r_p_on_table [TABLE_ROWS];
  real drain [TABLE_ROWS];
  real r_n_off_table [TABLE_ROWS];
  real r_p_off_table [TABLE_ROWS];
  int on_rows, off_rows;
  real v_th, r_coil, l_coil;
  real k_open;                          // no-load VRECT over Voc of the current-fed closure
  bit ready = 1'b0;

  initial begin
    on_rows = model_parameters::table_size("r_n_on");
    off_rows = model_parameters::table_size("r_n_off");
    if (on_rows > TABLE_ROWS || off_rows > TABLE_ROWS) $fatal(1, "rectifier: more than %0d table rows", TABLE_ROWS);
    if (model_parameters::table_size("r_p_on") != on_rows || model_parameters::table_size("r_p_off") != off_rows)
      $fatal(1, "rectifier: NMOS and PMOS tables differ in length");
    for (int row = 0; row < on_rows; row++) begin
      drive[row] = model_parameters::table_entry("r_n_on", row, 1);
      r_n_on_table[row] = model_parameters::table_entry("r_n_on", row, 0);
      r_p_on_table[row] = model_parameters::table_entry("r_p_on", row, 0);
      if (model_parameters::table_entry("r_p_on", row, 1) != drive[row]) $fatal(1, "rectifier: r_p_on grid differs");
    end
    for (int row = 0; row < off_rows; row++) begin
      drain[row] = model_parameters::table_entry("r_n_off", row, 1);
      r_n_off_table[row] = model_parameters::table_entry("r_n_off", row, 0);
      r_p_off_table[row] = model_parameters::table_entry("r_p_off", row, 0);
      if (model_parameters::table_entry("r_p_off", row, 1) != drain[row]) $fatal(1, "rectifier: r_p_off grid differs");
    end
    v_th = model_parameters::scalar("v_th");
    r_coil = model_parameters::scalar("r_coil");
    l_coil = model_parameters::scalar("l_coil");

    // The stiff closure has no use for k_open, and the published case's file holds none.
    if (CURRENT_FED) begin
      k_open = model_parameters::scalar("k_open");
      if (k_open <= 0.0 || k_open > 1.0) $fatal(1, "rectifier: no-load ratio k_open %g lies outside 0 to 1", k_open);
    end
    ready = 1'b1;
  end

  // Linear between rows, held at the ends; which: 0 r_n_on, 1 r_p_on, 2 r_n_off, 3 r_p_off
  function automatic real device_r(input int which, input real v);
    int rows, row;
    real x0, x1, y0, y1;
    rows = which < 2 ? on_rows : off_rows;
    row = 0;
    while (row < rows - 2 && (which < 2 ? drive[row + 1] : drain[row + 1]) < v) row++;
    x0 = which < 2 ? drive[row] : drain[row];
    x1 = which < 2 ? drive[row + 1] : drain[row + 1];
    case (which)
      0: begin y0 = r_n_on_table[row]; y1 = r_n_on_table[row + 1]; end
      1: begin y0 = r_p_on_table[row]; y1 = r_p_on_table[row + 1]; end
      2: begin y0 = r_n_off_table[row]; y1 = r_n_off_table[row + 1]; end
      default: begin y0 = r_p_off_table[row]; y1 = r_p_off_table[row + 1]; end
    endcase
    if (v <= x0) return y0;
    if (v >= x1) return y1;
    return y0 + (y1 - y0) * (v - x0) / (x1 - x0);
  endfunction

  // Each conducting device's gate is the other terminal, beyond one rail by the other device's drop,
  // and the device conducts from its drain, beyond the other rail by its own drop. So the gate drive
  // is VRECT plus the mean carrier current (I_OUT) times r'ON. The off devices see VRECT.
  task automatic devices(input real v_o, input real i_o,
                         output real r_n_on, output real r_p_on, output real r_n_off, output real r_p_off);
    r_n_on = device_r(0, v_o);
    r_p_on = device_r(1, v_o);
    for (int step = 0; step < 4; step++) begin
      r_n_on = device_r(0, v_o + i_o * (r_p_on + r_n_on));
      r_p_on = device_r(1, v_o + i_o * (r_n_on + r_p_on));
    end
    r_n_off = device_r(2, v_o);
    r_p_off = device_r(3, v_o);
  endtask

  // STIFF SOURCE THROUGH THE COIL
  // The coil's resistance carries the carrier current 2 I_IN of the Y form, so
  // V_IN = Voc - 2 R_coil I_IN, solved by damped iteration.
  function automatic real terminal_amplitude(input real voc, input real v_o,
                                             input real r_p_on, input real r_p_off, input real r_n_on, input real r_n_off);
    real v_in, last, wt1, a, b;
    v_in = voc;
    a = alpha(r_p_on, r_p_off, r_n_on, r_n_off);
    for (int step = 0; step < 60; step++) begin
      last = v_in;
      wt1 = omega_t1(v_th, v_in);
      b = beta(r_p_on, r_p_off, r_n_on, r_n_off, wt1);
      v_in = 0.5 * v_in + 0.5 * (voc - 2.0 * r_coil * y_i_in(a, b, v_in, wt1, v_o, r_on_prime(r_p_on, r_p_off, r_n_on, r_n_off)));
      if (v_in < 0.0) v_in = 0.0;
      if (v_in - last < 1.0e-9 && last - v_in < 1.0e-9) break;
    end
    return v_in;
  endfunction

  // SOURCE SEEN BY THE RESERVOIR
  task automatic source(input bit current_fed, input real voc, input real v_o, input real i_o,
                        output real v_open, output real r_open, output real g_off);
    real r_n_on, r_p_on, r_n_off, r_p_off, r_on_p, v_in, wt1, ph;
    devices(v_o, i_o, r_n_on, r_p_on, r_n_off, r_p_off);
    r_on_p = r_on_prime(r_p_on, r_p_off, r_n_on, r_n_off);
    if (current_fed) begin
      v_open = coil_v_open(k_open, voc);
      r_open = coil_r_source(r_coil, r_on_p);
      g_off = 1.0 / parallel(r_p_off, r_n_off);
    end else begin
      v_in = terminal_amplitude(voc, v_o, r_p_on, r_p_off, r_n_on, r_n_off);
      wt1 = omega_t1(v_th, v_in);
      ph = phi(r_on_p, r_off_prime(r_p_off, r_n_off), wt1);
      v_open = y_v_open(alpha(r_p_on, r_p_off, r_n_on, r_n_off), v_in, wt1, ph);
      r_open = r_out(ph, r_on_p);
      g_off = 0.0;
    end
  endtask

  // Terminal and output power with the bridge delivering i_o into VRECT
  task automatic power(input bit current_fed, input real voc, input real v_o, input real i_o,
                       output real terminal, output real delivered);
    real r_n_on, r_p_on, r_n_off, r_p_off, r_on_p, v_in, wt1, a, b;
    devices(v_o, i_o, r_n_on, r_p_on, r_n_off, r_p_off);
    r_on_p = r_on_prime(r_p_on, r_p_off, r_n_on, r_n_off);
    if (current_fed) begin
      terminal = coil_p_in(i_o, v_o, r_on_p);
      delivered = v_o * i_o - v_o ** 2 / parallel(r_p_off, r_n_off);
    end else begin
      v_in = terminal_amplitude(voc, v_o, r_p_on, r_p_off, r_n_on, r_n_off);
      wt1 = omega_t1(v_th, v_in);
      a = alpha(r_p_on, r_p_off, r_n_on, r_n_off);
      b = beta(r_p_on, r_p_off, r_n_on, r_n_off, wt1);
      terminal = v_in * y_i_in(a, b, v_in, wt1, v_o, r_on_p);
      delivered = v_o * i_o;
    end
  endtask

  // STEADY STATE INTO A RESISTOR
  task automatic steady_state(input bit current_fed, input real voc, input real r_load,
                              output real v_o, output real terminal, output real delivered);
    real v_open, r_open, g_off, i_o, last;
    v_o = PI / 4.0 * voc;                 // ideal bridge, open
    for (int step = 0; step < 60; step++) begin
      last = v_o;
      source(current_fed, voc, v_o, v_o / r_load, v_open, r_open, g_off);
      v_o = 0.5 * v_o + 0.5 * v_open / (1.0 + r_open * (1.0 / r_load + g_off));
      if (v_o - last < 1.0e-9 && last - v_o < 1.0e-9) break;
    end
    i_o = v_o / r_load + v_o * g_off;
    power(current_fed, voc, v_o, i_o, terminal, delivered);
  endtask

  // PRESENT POINT
  always @(v_oc or v_rect or i_rect or ready) begin
    source(CURRENT_FED, v_oc, v_rect, i_rect, v_source, r_source, g_leak);
    l_source = coil_l_source(l_coil);
    power(CURRENT_FED, v_oc, v_rect, i_rect, power_in, power_out);
  end

endmodule
