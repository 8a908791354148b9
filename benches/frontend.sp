whole front end from carrier on
.include benches/coil.inc
.include cells/babrect.spice

.param iload=1m gap_start=1
* With a carrier gap the reservoir empties and the front end starts again when the carrier returns,
* so those runs go on until the second release at ss_cold.
.csparam run_end={gap_start < 1 ? 36u : 25u}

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

.save v(xcoil.env) v(vout) v(vrect) v(rst_n) i(Vcopy_meter) i(Vload_meter)
.control
tran 0.5n $&run_end 0 0.25n
wrdata frontend.txt v(xcoil.env) v(vout) v(vrect) v(rst_n) i(Vcopy_meter) i(Vload_meter)
.endc
.end
