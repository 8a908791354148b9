load step and release on the settled rail
.include benches/coil.inc
.include cells/babrect.spice

* The step comes after the release of rst_n at every corner (15.6 us at ss_cold, 4.0 V, 2 mA).
.param irelease=0.2m t_step=18u t_release=22u

* SOURCES
Xcoil coil_p coil_n coil_source amp={vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* FRONT END
Xdut coil_p coil_n vref vrect vout rst_n 0 babrect
Xreset_load rst_bar rst_n vout 0 sg13g2_inv_1

* LOAD
* 0.2 mA, up to 2 mA with 10 ns edges, then down to irelease; resistive below 0.6 V
Vload_meter vout load 0
Vrelease release_level 0 {irelease}
Bload load 0 I=(0.2m + 1.8m*min(1, max(0, (time-{t_step})/10n)) - (2m-v(release_level))*min(1, max(0, (time-{t_release})/10n))) * min(1, max(0, v(load))/0.6)

.save v(xcoil.env) v(vout) v(vrect) v(rst_n) i(Vload_meter)
.control
* 0.25 ns steps at most: with 0.5 ns the extracted bridge at ff, -20 C stopped on a time step too
* small at the coil node during start-up
tran 0.5n 26u 0 0.25n
wrdata step.txt v(xcoil.env) v(vout) v(vrect) v(rst_n) i(Vload_meter)
.endc
.end
