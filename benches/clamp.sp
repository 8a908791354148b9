limiter clamp from carrier on, bridge and limiter alone
.include benches/coil.inc
.include cells/capacitor_arrays.spice
.include cells/bias.spice

* SOURCES
Xcoil coil_p coil_n coil_source amp={vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* CORE
Xrect coil_p coil_n vrect 0 rectifier
Xreservoir vrect 0 reservoir
Xlimiter coil_p coil_n vrect vref ib_lim 0 limiter
Xbias vrect ib_lim ib_err ib_por bias_ok 0 bias

* BIAS LOADS
* the amplifier's and the reset's mirror diodes, as in the front end
XMerr ib_err ib_err vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XMpor ib_por ib_por vrect vrect sg13_hv_pmos w=12u l=2u ng=4
XCok bias_ok 0 cparasitic c=10f
XCvrect vrect 0 cparasitic c=200f

.save v(vrect) v(xcoil.xtank.env)
.control
tran 0.5n 8.5u 0 0.5n
meas tran vrect_max_v max v(vrect) from=0.5u to=8.5u
meas tran vrect_end_v avg v(vrect) from=7u to=8.5u
.endc
.end
