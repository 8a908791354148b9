// Low-dropout regulator as its rail, a pass resistance set by the dropout at 2 mA, and a quiescent draw.
module regulator_model (
  input  real v_rect,
  input  real i_load,                   // drawn from vout, A
  output real v_out,
  output real i_supply                  // drawn from vrect, A
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam real I_DROPOUT = 2.0e-3;   // load of the dropout figure
  localparam real V_LOAD_FULL = 0.6;    // below this the load is resistive, as in the benches

  real v_rail, v_dropout, i_quiescent;
  bit ready = 1'b0;

  initial begin
    v_rail = model_parameters::scalar("v_rail");
    v_dropout = model_parameters::scalar("v_dropout");
    i_quiescent = model_parameters::scalar("i_quiescent");
    if (v_dropout < 0.0 || i_quiescent < 0.0) $fatal(1, "regulator: negative dropout or quiescent current");
    ready = 1'b1;
  end

  real r_pass, i_drawn;

  always @(v_rect or i_load or ready) begin
    r_pass = v_dropout / I_DROPOUT;
    v_out = v_rect - r_pass * i_load;
    if (v_out > v_rail) v_out = v_rail;
    if (v_out < 0.0) v_out = 0.0;
    i_drawn = v_out < V_LOAD_FULL ? i_load * v_out / V_LOAD_FULL : i_load;
    i_supply = v_rect > 0.0 ? i_quiescent + i_drawn : 0.0;
  end

endmodule
