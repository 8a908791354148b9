whole front end through a step of the coil amplitude from 2.5 to 4.0 V and back
.include benches/coil.inc
.include cells/babrect.spice

.param iload=2m t_up=17u t_down=21.5u

* SOURCES
* The testbench sets its own amplitudes. The step up comes after the release of rst_n at every
* corner (about 15 us at ss_cold and 2 mA), and each level is held 4.5 us so that vrect settles.
Xcoil coil_p coil_n coil_source amp=2.5 amp2=4.0 tup={t_up} tdown={t_down}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* FRONT END
Xdut coil_p coil_n vref vrect vout rst_n 0 babrect
Xreset_load rst_bar rst_n vout 0 sg13g2_inv_1

* LOAD
* constant current once the rail is above 0.6 V, resistive below
Bload vout 0 I={iload}*min(1, max(0, v(vout))/0.6)

.save v(xcoil.level) v(vrect) v(vout) v(rst_n)
.control
tran 0.5n 26u 0 0.25n
wrdata amplitude.txt v(xcoil.level) v(vrect) v(vout) v(rst_n)
.endc
.end
