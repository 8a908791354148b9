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

.save v(supply) v(vrect) v(vout) v(rst_n) v(pull)
.control
* 1 ns steps at most: with 5 ns ngspice stopped at tt on a time step too small at vrect near 10.7 us
tran 2n 60u 0 1n
* scripts/rail_figures.py line judges the rail from 0.2 us after the first release of rst_n, and
* the comparator over the 3 us before the source leaves 1.70 V.
wrdata line.txt v(supply) v(vrect) v(vout) v(rst_n) v(pull)
.endc
.end
