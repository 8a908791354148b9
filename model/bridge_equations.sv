// Load model of the cross-coupled bridge: Table II of the analytical rectifier study, and the current-fed closure of the series-tuned coil.
package bridge_equations;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real PI = 3.14159265358979323846;

  function automatic real parallel(input real a, input real b);
    return a * b / (a + b);
  endfunction

  // TABLE II, REDUCED RESISTANCES
  function automatic real r_on_prime(input real r_p_on, input real r_p_off, input real r_n_on, input real r_n_off);
    return parallel(r_p_on, r_p_off) + parallel(r_n_on, r_n_off);
  endfunction

  function automatic real r_off_prime(input real r_p_off, input real r_n_off);
    return (r_p_off + r_n_off) / 2.0;
  endfunction

  function automatic real alpha(input real r_p_on, input real r_p_off, input real r_n_on, input real r_n_off);
    return (r_p_off * r_n_off - r_p_on * r_n_on) / ((r_p_on + r_p_off) * (r_n_on + r_n_off));
  endfunction

  // cross-coupled row of Table I; no conduction below the threshold
  function automatic real omega_t1(input real v_th, input real v_in);
    if (v_in <= v_th) return PI / 2.0;
    return $asin(v_th / v_in);
  endfunction

  function automatic real phi(input real r_on_p, input real r_off_p, input real wt1);
    return PI - (1.0 - r_on_p / r_off_p) * 2.0 * wt1;
  endfunction

  // The printed beta has lost its factors; this form reproduces the published case.
  function automatic real beta(input real r_p_on, input real r_p_off, input real r_n_on, input real r_n_off, input real wt1);
    real on_share;
    on_share = (r_p_on + r_n_off) * (r_n_on + r_p_off) / ((r_p_on + r_p_off) * (r_n_on + r_n_off));
    return on_share * (PI - 2.0 * wt1 + $sin(2.0 * wt1))
         + r_on_prime(r_p_on, r_p_off, r_n_on, r_n_off) / parallel(r_p_off, r_n_off) * (2.0 * wt1 - $sin(2.0 * wt1));
  endfunction

  // TABLE II, LOAD FIGURES
  function automatic real v_out(input real a, input real v_in, input real wt1, input real ph, input real r_on_p, input real r_l);
    return 2.0 * a * v_in * $cos(wt1) / (ph + PI * r_on_p / r_l);
  endfunction

  function automatic real p_in(input real a, input real b, input real v_in, input real wt1, input real ph,
                               input real r_on_p, input real r_l);
    return v_in ** 2 / (2.0 * PI * r_on_p) * (b - 8.0 * a ** 2 * $cos(wt1) ** 2 / (ph + PI * r_on_p / r_l));
  endfunction

  function automatic real p_out_max(input real a, input real v_in, input real wt1, input real ph, input real r_on_p);
    return a ** 2 * v_in ** 2 * $cos(wt1) ** 2 / (PI * ph * r_on_p);
  endfunction

  function automatic real r_out(input real ph, input real r_on_p);
    return PI * r_on_p / ph;
  endfunction

  function automatic real eta_max(input real a, input real b, input real wt1, input real ph);
    real c2;
    c2 = 8.0 * a ** 2 * $cos(wt1) ** 2;
    return (2.0 * $sqrt(2.0) * a * $cos(wt1) / ($sqrt(b * ph) + $sqrt(b * ph - c2))) ** 2;
  endfunction

  function automatic real r_eta(input real a, input real b, input real wt1, input real ph, input real r_on_p);
    real c2;
    c2 = 8.0 * a ** 2 * $cos(wt1) ** 2;
    return PI * b * r_on_p / $sqrt(b * ph * (b * ph - c2));
  endfunction

  // Y PARAMETERS
  // I_IN = (beta V_IN - 4 alpha cos(wt1) V_OUT) / (2 pi r'ON); P_IN = V_IN I_IN
  function automatic real y_i_in(input real a, input real b, input real v_in, input real wt1, input real v_o, input real r_on_p);
    return (b * v_in - 4.0 * a * $cos(wt1) * v_o) / (2.0 * PI * r_on_p);
  endfunction

  // Output port as a source: V_OUT = (2 alpha cos(wt1) / phi) V_IN - R_OUT I_OUT
  function automatic real y_v_open(input real a, input real v_in, input real wt1, input real ph);
    return 2.0 * a * $cos(wt1) * v_in / ph;
  endfunction

  // CURRENT-FED CLOSURE
  // The tuned coil passes only the carrier, so its current I1 is sinusoidal and the terminals
  // are square: Voc = I1 (R_coil + r'ON) + (4/pi) VRECT, I_OUT = (2/pi) I1.
  // The open-circuit VRECT is k_open Voc, measured on the transistors with no load. The ideal
  // bridge gives pi/4, and the bridge's losses at no load take a few percent off.
  function automatic real coil_v_open(input real k_open, input real v_oc);
    return k_open * v_oc;
  endfunction

  function automatic real coil_r_source(input real r_coil, input real r_on_p);
    return PI ** 2 / 8.0 * (r_coil + r_on_p);
  endfunction

  function automatic real coil_l_source(input real l_coil);
    return PI ** 2 / 4.0 * l_coil;
  endfunction

  // terminal power: the load current through VRECT, and the carrier current through r'ON
  function automatic real coil_p_in(input real i_o, input real v_o, input real r_on_p);
    return v_o * i_o + PI ** 2 / 8.0 * r_on_p * i_o ** 2;
  endfunction

endpackage
