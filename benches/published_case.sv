// Runs the model on the published cross-coupled case and prints its error against the paper.
module published_case;
  timeunit 1ns;
  timeprecision 1ps;
  import bridge_equations::*;

  // Analytical Study of Rectifier Circuit for Wireless Power Transfer Systems, Table IV, one
  // stage, calculated
  localparam real PAPER_P_MAX = 60.0e-6;
  localparam real PAPER_R_POWER = 3.1e3;
  localparam real PAPER_ETA_MAX = 0.74;
  localparam real PAPER_R_ETA = 21.0e3;

  real zero = 0.0;

  // only its steady-state search is used, so the envelope ports stay open
  /* verilator lint_off PINCONNECTEMPTY */
  rectifier_model #(.CURRENT_FED(0)) rectifier (
    .v_oc(zero), .v_rect(zero), .i_rect(zero), .v_source(), .r_source(), .l_source(), .g_leak(), .power_in(),
    .power_out());
  /* verilator lint_on PINCONNECTEMPTY */

  real worst = 0.0;

  task automatic compare(input string name, input real model, input real paper);
    real error_pct;
    error_pct = 100.0 * (model - paper) / paper;
    $display("%s = %.6g", name, model);
    $display("%s_err_pct = %.3f", name, error_pct);
    if (error_pct > worst) worst = error_pct;
    if (-error_pct > worst) worst = -error_pct;
  endtask

  // LOAD SEARCH
  task automatic figure(input real resistor, input bit want_power, output real value);
    real v_o, terminal, delivered;
    rectifier.steady_state(1'b0, 1.0, resistor, v_o, terminal, delivered);
    value = want_power ? v_o ** 2 / resistor : delivered / terminal;
  endtask

  // Log grid at 40 points a decade, then golden sections about the best grid point
  task automatic optimum(input bit want_power, output real best_load, output real best);
    localparam real GOLDEN = 0.6180339887;
    real value, low, high, a, b, fa, fb;
    best = -1.0;
    best_load = 0.0;
    for (int k = 0; k <= 160; k++) begin
      figure(100.0 * 10.0 ** (k / 40.0), want_power, value);
      if (value > best) begin
        best = value;
        best_load = 100.0 * 10.0 ** (k / 40.0);
      end
    end
    low = $ln(best_load) - $ln(10.0) / 40.0;
    high = $ln(best_load) + $ln(10.0) / 40.0;
    for (int k = 0; k < 30; k++) begin
      a = high - GOLDEN * (high - low);
      b = low + GOLDEN * (high - low);
      figure($exp(a), want_power, fa);
      figure($exp(b), want_power, fb);
      if (fa > fb) high = b; else low = a;
    end
    best_load = $exp((low + high) / 2.0);
    figure(best_load, want_power, best);
  endtask

  initial begin
    real r_power, p_max, r_best, eta_best;
    #1ns;
    optimum(1'b1, r_power, p_max);
    optimum(1'b0, r_best, eta_best);
    compare("p_max_uw", 1.0e6 * p_max, 1.0e6 * PAPER_P_MAX);
    compare("r_power_kohm", 1.0e-3 * r_power, 1.0e-3 * PAPER_R_POWER);
    compare("eta_max_pct", 100.0 * eta_best, 100.0 * PAPER_ETA_MAX);
    compare("r_eta_kohm", 1.0e-3 * r_best, 1.0e-3 * PAPER_R_ETA);
    if (!model_parameters::finite(worst)) $fatal(1, "published_case: error is not finite");
    $display("err_pct = %.3f", worst);
    $finish;
  end

endmodule
