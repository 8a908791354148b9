Rectifier efficiency into 1 kOhm
.include benches/coil.inc
.include cells/capacitor_arrays.spice
.param rload=1k iextra=0

* SOURCE AND AMMETERS
Xcoil src_p src_n coil_source amp={vdd}
Vp src_p coil_p 0
Vn src_n coil_n 0

* BRIDGE
Xrect coil_p coil_n vrect 0 rectifier

* RESERVOIR
Xreservoir vrect 0 reservoir

* LIMITER
* Its shunt pair loads the coil terminals, so it is part of the power path even when off.
.include cells/bias.spice
Vref vref_src 0 {vref}
Rref vref_src vref 10k
Xlimiter coil_p coil_n vrect vref ib_lim 0 limiter
Xbias vrect ib_lim ib_err ib_por bias_ok 0 bias
XMerr ib_err ib_err vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XMpor ib_por ib_por vrect vrect sg13_hv_pmos w=12u l=2u ng=4
XCok bias_ok 0 cparasitic c=10f

* LOAD
* iextra with a large rload gives the constant-current headroom case
Vload vrect load 0
Rload load 0 {rload}
Iload load 0 {iextra}

.control
save v(coil_p) v(coil_n) v(vrect) i(vp) i(vn) i(vload)
tran 0.25n 4u 2u 0.25n

* LAST 20 CARRIER CYCLES
let tstop = 4u
let tstart = tstop - 20/13.56e6
meas tran vrect_avg_v avg v(vrect) from=$&tstart to=$&tstop
meas tran vrect_min_v min v(vrect) from=$&tstart to=$&tstop

set wr_singlescale
set wr_vecnames
wrdata rect_wave.txt v(coil_p) i(vp) v(coil_n) i(vn) v(vrect) i(vload)
.endc
