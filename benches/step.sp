load step and release on the settled rail
.include benches/coil.inc
.include cells/babrect.spice

.param max_step=0.25n undershoot_only=0
.csparam max_step={max_step}
* A run for the undershoot alone (undershoot_only=1, the undershoot_hot row at 85 C) ends 2 us after
* the first step; in the CI run at 1d4bd7d the rail's lowest point came 0.08 to 0.37 us after it.
.csparam stop_at={undershoot_only == 1 ? 5.5 : 15}

* SOURCES
Xcoil coil_p coil_n coil_source amp={vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* FRONT END
Xdut coil_p coil_n vref vrect vout rst_n 0 babrect
Xreset_load rst_bar rst_n vout 0 sg13g2_inv_1

* RUN TIMER
* Counts microseconds as volts from the first release of rst_n and keeps counting. It only reads
* rst_n.
Btimer 0 timer I=(v(rst_n) > 0.6 || v(timer) > 0.01) ? 1u : 0
Ctimer timer 0 1p

* LOAD
* 0.2 mA, up to 2 mA with 10 ns edges 3.5 us after the release, so that the 40 carrier cycles before
* the step lie after the release too; back to 0.2 mA 4 us later; up to 2 mA again 2 us after that,
* and down to zero 4 us later. Resistive below 0.6 V.
Vload_meter vout load 0
Bload load 0 I=(0.2m + 1.8m*min(1, max(0, (v(timer)-3.5)/0.01)) - 1.8m*min(1, max(0, (v(timer)-7.5)/0.01))
+ + 1.8m*min(1, max(0, (v(timer)-9.5)/0.01)) - 2m*min(1, max(0, (v(timer)-13.5)/0.01))) * min(1, max(0, v(load))/0.6)

.save v(xcoil.xtank.env) v(vout) v(vrect) v(rst_n) i(Vload_meter) v(timer)
.control
* The time step follows the local truncation error, under a 0.25 ns ceiling. The undershoot follows
* vrect's troughs, which move at larger steps: at ss_cold it read 141.8, 141.8, 143.6, 144.7 and
* 145.0 mV with 2, 1, 0.5, 0.25 and 0.125 ns, so 0.25 ns is the largest ceiling that halving moves
* by less than a tenth of the margin there. With the tank written in a frame that turns at its
* resonance, where gear has no resonance to damp, 0.5 ns moved it as much (sign-off time page). The
* run ends 1.5 us after the load falls to zero, or at 37 us. In the CI run at 1d4bd7d the rail's
* highest point came 0.12 to 0.23 us after the fall and vrect's 0.08 to 3.95 us after it (at 2.5 V
* it creeps up as the reservoir charges to its no-load level); cut 1.5 us after the fall, those
* records move release_zero_vrect_max by at most 0.004 of its margin and no other figure.
stop when v(timer) > $&stop_at
tran 1n 37u 0 $&max_step
wrdata step.txt v(xcoil.xtank.env) v(vout) v(vrect) v(rst_n) i(Vload_meter)
.endc
.end
