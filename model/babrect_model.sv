// babrect on the carrier envelope: coil amplitude in, VRECT and VOUT out.
module babrect_model #(
  parameter bit CURRENT_FED = 1'b1,
  parameter bit WITH_LIMITER = 1'b1,
  parameter bit WITH_REGULATOR = 1'b1,
  parameter real STEP = 1.0e-9          // s; the envelope rings near 13 MHz
) (
  input  real v_oc,                     // coil open-circuit amplitude, V
  input  real r_load,                   // resistor on vrect, Ohm (test loads; 0 leaves it out)
  input  real i_load,                   // load on vout, A
  input  bit  reset,                    // empties the coil and the reservoir
  output real v_rect,
  output real v_out,
  output real i_rect,                   // envelope current out of the bridge
  output real power_in,
  output real power_out
);

  timeunit 1ns;
  timeprecision 1ps;

  real c_reservoir;
  initial c_reservoir = model_parameters::scalar("c_reservoir");

  // BLOCKS
  real v_source, r_source, l_source, g_leak;
  real i_shunt, g_shunt, i_supply;

  rectifier_model #(.CURRENT_FED(CURRENT_FED)) rectifier (
    .v_oc, .v_rect, .i_rect, .v_source, .r_source, .l_source, .g_leak, .power_in, .power_out);

  generate
    if (WITH_LIMITER) begin : clamp
      limiter_model limiter (.v_rect, .i_shunt, .g_shunt);
    end else begin : no_clamp
      assign i_shunt = 0.0;
      assign g_shunt = 0.0;
    end
    if (WITH_REGULATOR) begin : rail
      regulator_model regulator (.v_rect, .i_load, .v_out, .i_supply);
    end else begin : no_rail
      // i_load has no sink without the regulator
      /* verilator lint_off UNUSEDSIGNAL */
      real unused_load;
      assign unused_load = i_load;
      /* verilator lint_on UNUSEDSIGNAL */
      assign v_out = 0.0;
      assign i_supply = 0.0;
    end
  endgenerate

  // RESERVOIR AND ENVELOPE INDUCTANCE
  // Backward Euler on L di/dt = v_source - r_source i - v and C dv/dt = i - loads, with the loads
  // linearised at the last step, so a clamp of a fraction of an ohm stays stable at this step.
  // The bridge conducts one way only.
  real g_load, i_loads, a, b, c_step, l_step, v_next, i_next;

  initial begin
    v_rect = 0.0;
    i_rect = 0.0;
  end

  always #(STEP * 1s) begin
    if (reset) begin
      v_rect = 0.0;
      i_rect = 0.0;
    end else begin
      g_load = (r_load > 0.0 ? 1.0 / r_load : 0.0) + g_leak + g_shunt;
      i_loads = (r_load > 0.0 ? v_rect / r_load : 0.0) + v_rect * g_leak + i_shunt + i_supply;
      c_step = c_reservoir / STEP;
      l_step = l_source / STEP;
      a = (l_step * i_rect + v_source) / (l_step + r_source);
      b = 1.0 / (l_step + r_source);
      v_next = (c_step * v_rect + g_load * v_rect - i_loads + a) / (c_step + g_load + b);
      i_next = a - b * v_next;
      if (i_next < 0.0) begin
        i_next = 0.0;
        v_next = (c_step * v_rect + g_load * v_rect - i_loads) / (c_step + g_load);
      end
      if (v_next < 0.0) v_next = 0.0;
      v_rect = v_next;
      i_rect = i_next;
    end
  end

endmodule
