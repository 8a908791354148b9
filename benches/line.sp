regulator on a moving rectified node
.include cells/capacitor_arrays.spice

.param iload=2m max_step=2n quiet_only=0
.csparam max_step={max_step}
* A run for the comparator on the settled rail alone (quiet_only=1, the comparator_settled_mismatch
* row) ends 0.2 us into the ramp, once the source has passed 1.72 V and the 3 us before it are in.
.csparam stop_at={quiet_only == 1 ? 3.7 : 39.5}

* SOURCES
* Power-up to 1.70 V and a hold until 3.5 us after the release of rst_n, so that the rail has
* settled, then a ramp across the rectified range at 0.16 V/us and back, with 0.3 V steps (10 ns
* edges) held 3 us at the top and at the bottom. The run timer sets the sequence; pwl() extends
* its end segments, so both ends are held by points far outside the sequence.
Bsupply supply 0 V=min(1.7, 1.7*time/1u) + pwl(v(timer) - 3.5, -100, 0, 0, 0, 10, 1.6, 12, 1.6, 12.01, 1.3,
+ 15, 1.3, 15.01, 1.6, 18, 1.6, 28, 0, 30, 0, 30.01, 0.3, 33, 0.3, 33.01, 0, 100, 0)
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

* RUN TIMER
* Counts microseconds as volts from the first release of rst_n and keeps counting. It only reads
* rst_n.
Btimer 0 timer I=(v(rst_n) > 0.6 || v(timer) > 0.01) ? 1u : 0
Ctimer timer 0 1p

Bload vout 0 I={iload}*min(1, max(0, v(vout))/0.6)

* WIRE LOADS
XCW1 vrect 0 cparasitic c=200f
XCW2 vout 0 cparasitic c=200f

.save v(supply) v(vrect) v(vout) v(rst_n) v(pull) v(timer)
.control
* At most 2 ns steps, a fifth of the 10 ns edges of the 0.3 V steps; the time step follows the
* local truncation error below that. With 5 ns one mismatch sample at ff_hot stopped on a time step
* too small at vrect. The run ends 3 us after the last step, or at 60 us.
stop when v(timer) > $&stop_at
tran 2n 60u 0 $&max_step
* scripts/rail_figures.py line judges the rail from 0.2 us after the first release of rst_n, and
* the comparator over the 3 us before the source leaves 1.70 V.
wrdata line.txt v(supply) v(vrect) v(vout) v(rst_n) v(pull)
.endc
.end
