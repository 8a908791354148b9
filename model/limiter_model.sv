// Shunt limiter as a clamp: no current below its level, a straight line above it.
module limiter_model (
  input  real v_rect,
  output real i_shunt,
  output real g_shunt                   // slope at v_rect, for the reservoir's implicit step
);

  timeunit 1ns;
  timeprecision 1ps;

  real v_clamp, r_clamp;
  bit ready = 1'b0;

  initial begin
    v_clamp = model_parameters::scalar("v_clamp");
    r_clamp = model_parameters::scalar("r_clamp");
    if (r_clamp <= 0.0) $fatal(1, "limiter: clamp slope %g Ohm is not positive", r_clamp);
    ready = 1'b1;
  end

  always @(v_rect or ready) begin
    if (v_rect > v_clamp) begin
      i_shunt = (v_rect - v_clamp) / r_clamp;
      g_shunt = 1.0 / r_clamp;
    end else begin
      i_shunt = 0.0;
      g_shunt = 0.0;
    end
  end

endmodule
