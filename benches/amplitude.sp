whole front end through a step of the coil amplitude from 2.5 to 4.0 V and back
.include benches/coil.inc
.include cells/babrect.spice

.param iload=2m max_step=0.5n
.csparam max_step={max_step}

* SOURCES
* The testbench sets its own amplitudes. The step up comes 2 us after the release of rst_n, and
* 4.0 V is held 4.5 us so that vrect settles before the step back. The edges take 20 ns.
Blevel level 0 V=2.5 + 1.5*(min(1, max(0, (v(timer)-2)/0.02)) - min(1, max(0, (v(timer)-6.5)/0.02)))
Xcoil coil_p coil_n level coil_tank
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
* constant current once the rail is above 0.6 V, resistive below
Bload vout 0 I={iload}*min(1, max(0, v(vout))/0.6)

.save v(level) v(vrect) v(vout) v(rst_n) v(timer)
.control
* The time step follows the local truncation error, with the frontend testbench's 0.5 ns ceiling.
* The run ends 3 us after the step back, or at 26 us if rst_n is never released. In the CI run at
* 1d4bd7d every extreme of the rail and vrect came within 1.61 us of the step back, and those
* records cut 2.5 us after it give the same figures.
stop when v(timer) > 9.5
tran 1n 26u 0 $&max_step
wrdata amplitude.txt v(level) v(vrect) v(vout) v(rst_n)
.endc
.end
