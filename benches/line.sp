regulator on a moving rectified node
.include cells/capacitor_arrays.spice

.param iload=2m

* SOURCES
* Power-up to 1.70 V and a hold until the rail has settled, a ramp across the rectified range
* at 0.16 V/us and back, with 0.3 V steps (10 ns edges) held 3 us at the top and at the bottom.
Vsupply supply 0 PWL(0 0 1u 1.7 24u 1.7 34u 3.3 36u 3.3 36.01u 3.0 39u 3.0 39.01u 3.3 42u 3.3
+ 52u 1.7 54u 1.7 54.01u 2.0 57u 2.0 57.01u 1.7 60u 1.7)
Rsupply supply vrect 5
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* REGULATOR AND ITS NEIGHBOURS
Xbias vrect ib_lim ib_err ib_por bias_ok 0 bias
Xerramp vrect fb vref_soft gate pull hold ib_err 0 erramp
Xregulator vrect vref vout gate fb vref_soft pull hold bias_ok 0 regulator
Xpor vrect vout vref ib_por rst_n 0 por
Xoutput_cap vout 0 output_cap
Xreset_load rst_bar rst_n vout 0 sg13g2_inv_1
XDlimiter ib_lim ib_lim vrect vrect sg13_hv_pmos w=4u l=2u ng=1
Bload vout 0 I={iload}*min(1, max(0, v(vout))/0.6)

* WIRE LOADS
XCW1 vrect 0 cparasitic c=200f
XCW2 vout 0 cparasitic c=200f

.save v(vrect) v(vout) v(rst_n) v(pull) v(gate)
.control
tran 2n 60u 0 5n

* The window opens 0.2 us after the first release of rst_n, past its edge, and the settled
* stretch for the comparator is the last 3 us before the ramp.
meas tran t_release when v(rst_n)=0.6 rise=1
let t_settled = t_release + 0.2u
meas tran vout_max max v(vout) from=$&t_settled to=60u
meas tran vout_min min v(vout) from=$&t_settled to=60u
meas tran rst_min min v(rst_n) from=$&t_settled to=60u
meas tran pull_settled max v(pull) from=21u to=24u
if t_settled > 21u
  echo "Error: rail not settled before the ramp (t_settled = $&t_settled)"
  quit 1
end

let line_dev_pct = 100*(vout_max - 1.2)/1.2
if 1.2 - vout_min > vout_max - 1.2
  let line_dev_pct = 100*(1.2 - vout_min)/1.2
end
let settled_us = 1e6*t_settled
echo "line_settled_us = $&settled_us"
echo "line_vout_max_v = $&vout_max"
echo "line_vout_min_v = $&vout_min"
echo "line_dev_pct = $&line_dev_pct"
echo "line_rst_min_v = $&rst_min"
echo "pull_settled_max_v = $&pull_settled"
.endc
.end
