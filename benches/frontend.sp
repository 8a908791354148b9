whole front end from carrier on
.include benches/coil.inc
.include cells/babrect.spice

.param iload=1m gap_start=1 max_step=0.35n first_clamp=0
* A front end that has not released rst_n 20 us after carrier on has missed its start-up rows, so
* a run ends at 21 us at the latest. With a carrier gap at 2 mA the reservoir empties and the front
* end starts again when the carrier returns, so those runs may go on until the second release at
* ss_cold. With a gap at no load rst_n stays released, and the run ends 4 us after the carrier's
* return: in the CI run at b5c079b vrect's highest point after the return came 0.1 us after it at
* tt and ff_hot, and from 4 us after it on no corner went above its highest point before the gap.
.csparam run_end={gap_start < 1 ? (iload == 0 ? gap_start + 5u : 36u) : 21u}
.csparam max_step={max_step}
* Runs under load end 3.2 us after the release, so their last 40 carrier cycles lie 0.25 to 3.2 us
* after it. Read from the records of the CI run at 1d4bd7d cut there, against 1 to 4 us, every
* figure that a row reads there moved by at most 0.031 of its margin (rail_dev_pct at ss_cold, 2.5 V
* and 2 mA, 0.577 to 0.652%, the earlier window reading higher), the gap rows' figures by at most
* 0.002 of theirs.
* Runs at no load go on to their end. At 4.0 V vrect's mean still settles for several microseconds
* after the release and vrect_wobble looks for a sustained oscillation. At 2.5 V the rail and the
* front end's draw still settle: at tt the draw read 74.25 uA over the 40 cycles up to 4 us after
* the release (CI run at b5c079b) and 75.1 uA from 18 to 21 us, within 0.1 uA of its value at 25 us.
* A run for the first clamp alone (first_clamp=1, the vrect_max_cold row at -20 C) ends like a run
* under load: in the CI run at 1d4bd7d vrect's highest point came 2.4 and 3.4 us after carrier on,
* 6 and 8 us before the release.
.csparam stop_after={first_clamp == 1 || iload != 0 ? 3.2 : 100}
.param timer_start={gap_start < 1 ? gap_start + 1.5u : 0}

* SOURCES
Xcoil coil_p coil_n coil_source amp={vdd} tgap={gap_start}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* FRONT END
Xdut coil_p coil_n vref vrect vout rst_n 0 babrect
Xreset_load rst_bar rst_n vout 0 sg13g2_inv_1

* LOAD
* constant current once the rail is above 0.6 V, resistive below
Vload_meter vout load 0
Bload load 0 I={iload}*min(1, max(0, v(load))/0.6)

* QUIESCENT COPY
* A second front end runs from a copy of vrect, so its supply current is the front end's own draw.
* It doubles the run time, so it is only placed at the quiescent point (2.5 V, no load).
.if (iload == 0 && vdd == 2.5)
Bfollow vrect_copy_src 0 V=v(vrect)
Vcopy_meter vrect_copy_src vrect_copy 0
Xcopy copy_p copy_n vref vrect_copy vout_copy rst_copy 0 babrect
Rcopy_p copy_p 0 100Meg
Rcopy_n copy_n 0 100Meg
Xcopy_load copy_bar rst_copy vout_copy 0 sg13g2_inv_1
.else
Vcopy_meter vrect_copy 0 0
.endif

* RUN TIMER
* Counts microseconds as volts from the first release of rst_n (in a run with a gap, the first
* after the carrier's return) and keeps counting. The run stops once it reads stop_after, so the
* last 40 carrier cycles of the record lie 0.25 to 3.2 us after that release. It only reads rst_n.
Vtimer_start timer_start 0 {timer_start}
Btimer 0 timer I=((v(rst_n) > 0.6 && time > v(timer_start)) || v(timer) > 0.01) ? 1u : 0
Ctimer timer 0 1p

.save v(xcoil.xtank.env) v(vout) v(vrect) v(rst_n) i(Vcopy_meter) i(Vload_meter) v(timer)
.control
* The time step follows the local truncation error, about 50 points on each commutation edge of
* the bridge. Between the edges the 0.35 ns ceiling holds: vrect's peaks and troughs and the rail's
* dips move at larger steps, and still move with the tank written in a frame that turns at its
* resonance, so it is not mainly gear's damping of the tank (sign-off time page). With 0.5 ns,
* halving the ceiling moved vout_dip at tt and -20 C by 0.113 mV, just over a tenth of its margin.
stop when v(timer) > $&stop_after
tran 1n $&run_end 0 $&max_step
wrdata frontend.txt v(xcoil.xtank.env) v(vout) v(vrect) v(rst_n) i(Vcopy_meter) i(Vload_meter)
.endc
.end
