// Self-checking testbench of the real-number model: published case, both closures and the envelope.
module model_tb;
  timeunit 1ns;
  timeprecision 1ps;
  import bridge_equations::*;

  int failures = 0;

  task automatic check(input string what, input real got, input real want, input real tolerance_pct);
    real error_pct;
    if (!model_parameters::finite(got)) begin
      $display("FAIL %s: %g is not finite", what, got);
      failures++;
      return;
    end
    error_pct = 100.0 * (got - want) / want;
    if (error_pct > tolerance_pct || error_pct < -tolerance_pct) begin
      $display("FAIL %s: %g, expected %g within %g%%", what, got, want, tolerance_pct);
      failures++;
    end else
      $display("ok   %s: %g (expected %g)", what, got, want);
  endtask

  // DEVICES UNDER TEST
  real v_oc [4];
  real r_load [4];
  real i_load [4];
  bit reset = 1'b1;
  real v_rect [4], v_rail [4], i_rect [4], power_in [4], power_out [4];

  babrect_model #(.WITH_LIMITER(0), .WITH_REGULATOR(0)) bridge (
    .v_oc(v_oc[0]), .r_load(r_load[0]), .i_load(i_load[0]), .reset,
    .v_rect(v_rect[0]), .v_out(v_rail[0]), .i_rect(i_rect[0]), .power_in(power_in[0]), .power_out(power_out[0]));
  babrect_model #(.WITH_REGULATOR(0)) clamped (
    .v_oc(v_oc[1]), .r_load(r_load[1]), .i_load(i_load[1]), .reset,
    .v_rect(v_rect[1]), .v_out(v_rail[1]), .i_rect(i_rect[1]), .power_in(power_in[1]), .power_out(power_out[1]));
  babrect_model chip (
    .v_oc(v_oc[2]), .r_load(r_load[2]), .i_load(i_load[2]), .reset,
    .v_rect(v_rect[2]), .v_out(v_rail[2]), .i_rect(i_rect[2]), .power_in(power_in[2]), .power_out(power_out[2]));
  babrect_model #(.CURRENT_FED(0), .WITH_LIMITER(0), .WITH_REGULATOR(0)) stiff (
    .v_oc(v_oc[3]), .r_load(r_load[3]), .i_load(i_load[3]), .reset,
    .v_rect(v_rect[3]), .v_out(v_rail[3]), .i_rect(i_rect[3]), .power_in(power_in[3]), .power_out(power_out[3]));

  // PUBLISHED CASE
  // Analytical Study of Rectifier Circuit for Wireless Power Transfer Systems, Table III
  // (1 V, 0.59 V threshold, 980 and 860 Ohm ON, 3.1 and 3.0 MOhm OFF). Table II with beta
  // rebuilt gives 59.9 uW at 3.07 kOhm and 74.2% at 20.7 kOhm.
  task automatic published_case();
    real r_on_p, a, b, wt1, ph, r_best, p_here;
    r_on_p = r_on_prime(980.0, 3.1e6, 860.0, 3.0e6);
    a = alpha(980.0, 3.1e6, 860.0, 3.0e6);
    wt1 = omega_t1(0.59, 1.0);
    b = beta(980.0, 3.1e6, 860.0, 3.0e6, wt1);
    ph = phi(r_on_p, r_off_prime(3.1e6, 3.0e6), wt1);
    check("published maximum power, W", p_out_max(a, 1.0, wt1, ph, r_on_p), 59.9e-6, 0.2);
    check("published load for power, Ohm", r_out(ph, r_on_p), 3.07e3, 0.2);
    check("published maximum efficiency", eta_max(a, b, wt1, ph), 0.742, 0.2);
    check("published load for efficiency, Ohm", r_eta(a, b, wt1, ph, r_on_p), 20.7e3, 0.3);

    // the closed forms are the peaks of P_OUT and P_OUT / P_IN over the load
    p_here = bridge_equations::v_out(a, 1.0, wt1, ph, r_on_p, r_out(ph, r_on_p)) ** 2 / r_out(ph, r_on_p);
    check("published power at its load, W", p_here, p_out_max(a, 1.0, wt1, ph, r_on_p), 0.01);
    for (int side = 0; side < 2; side++) begin
      r_best = (side == 0 ? 0.8 : 1.25) * r_out(ph, r_on_p);
      if (bridge_equations::v_out(a, 1.0, wt1, ph, r_on_p, r_best) ** 2 / r_best >= p_here) begin
        $display("FAIL published power is higher at %g Ohm than at R_OUT", r_best);
        failures++;
      end
      r_best = (side == 0 ? 0.8 : 1.25) * r_eta(a, b, wt1, ph, r_on_p);
      if (bridge_equations::v_out(a, 1.0, wt1, ph, r_on_p, r_best) ** 2 / r_best / bridge_equations::p_in(a, b, 1.0, wt1, ph, r_on_p, r_best)
          >= eta_max(a, b, wt1, ph)) begin
        $display("FAIL published efficiency is higher at %g Ohm than at its optimum", r_best);
        failures++;
      end
    end
  endtask

  // STEADY STATES BY HAND
  // r'ON 20 Ohm, threshold 0.6 V, R_coil 4.26 Ohm, k_open 0.75. Current-fed: VRECT = k_open Voc /
  // (1 + (pi^2/8) (R_coil + r'ON) / R_L). Stiff: Table II with V_IN = Voc R_IN / (R_IN + R_coil),
  // R_IN = V_IN^2 / (2 P_IN).
  task automatic closures();
    real v_o, terminal, delivered;
    bridge.rectifier.steady_state(1'b1, 2.5, 1.0e3, v_o, terminal, delivered);
    check("current-fed VRECT at 2.5 V into 1 kOhm", v_o, 1.8205, 0.05);
    check("current-fed efficiency at 2.5 V into 1 kOhm", delivered / terminal, 0.97592, 0.05);
    bridge.rectifier.steady_state(1'b1, 4.0, 1.0e12, v_o, terminal, delivered);
    check("current-fed VRECT at 4.0 V open, k_open Voc", v_o, 3.0, 0.05);
    bridge.rectifier.steady_state(1'b0, 2.5, 1.0e3, v_o, terminal, delivered);
    check("stiff VRECT at 2.5 V into 1 kOhm", v_o, 1.7488, 0.1);
    check("stiff efficiency at 2.5 V into 1 kOhm", delivered / terminal, 0.1864, 0.5);
    bridge.rectifier.steady_state(1'b0, 4.0, 1.0e12, v_o, terminal, delivered);
    check("stiff VRECT at 4.0 V open", v_o, 2.7206, 0.1);
  endtask

  // ENVELOPE
  real peak;
  task automatic envelope();
    v_oc = '{0.0, 0.0, 0.0, 0.0};
    r_load = '{1.0e3, 0.0, 0.0, 1.0e3};
    i_load = '{0.0, 0.0, 2.0e-3, 0.0};
    reset = 1'b1;
    #100ns;
    reset = 1'b0;

    // carrier on: 0.5 us ramp
    peak = 0.0;
    for (int step = 0; step <= 500; step++) begin
      v_oc = '{2.5 * step / 500.0, 4.0 * step / 500.0, 2.5 * step / 500.0, 2.5 * step / 500.0};
      #1ns;
    end
    repeat (15000) begin
      #1ns;
    end
    check("envelope VRECT at 2.5 V into 1 kOhm", v_rect[0], 1.8205, 0.2);
    check("envelope current at 2.5 V into 1 kOhm, A", i_rect[0], 1.8205e-3, 0.2);
    check("envelope efficiency at 2.5 V into 1 kOhm", power_out[0] / power_in[0], 0.97592, 0.2);
    check("envelope stiff VRECT at 2.5 V into 1 kOhm", v_rect[3], 1.7488, 0.2);

    // clamp meets the source line: 2.78 + 0.1 (3.0 - 2.78) / (29.93 + 0.1)
    check("clamped VRECT at 4.0 V open", v_rect[1], 2.7807, 0.1);
    check("rail at 2.5 V and 2 mA", v_rail[2], 1.2, 0.01);
    for (int k = 0; k < 4; k++)
      if (!model_parameters::finite(v_rect[k]) || !model_parameters::finite(v_rail[k]) || !model_parameters::finite(power_in[k])) begin
        $display("FAIL output of model %0d is not finite", k);
        failures++;
      end

    // Carrier step on the open bridge: the envelope inductance rings with the reservoir at
    // zeta = (R_s / 2) sqrt(C / L) = 0.213, so the first peak is 1.504 times k_open 4.0 V.
    reset = 1'b1;
    v_oc = '{0.0, 0.0, 0.0, 0.0};
    r_load = '{0.0, 0.0, 0.0, 0.0};
    #100ns;
    reset = 1'b0;
    v_oc[0] = 4.0;
    repeat (1000) begin
      #1ns;
      if (v_rect[0] > peak) peak = v_rect[0];
    end
    check("first peak of a carrier step to 4.0 V, open", peak, 4.512, 2.0);
  endtask

  initial begin
    published_case();
    closures();
    envelope();
    if (failures > 0) $fatal(1, "model_tb: %0d checks failed", failures);
    $display("model_tb: PASS");
    $finish;
  end

endmodule
