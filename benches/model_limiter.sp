Limiter in DC behind the bridge's source resistance, for the model's clamp level and slope
.include cells/bias.spice

* SOURCE
* Swept behind 36 Ohm, the strong end of the rectifier's Thevenin equivalent. The shunt pair
* sits on the coil terminals, 15 Ohm (the high-side PMOS's share) ahead of vrect.
Vsource source 0 3.0
Rsource source terminal 21
Rhigh terminal vrect 15

* LIMITER AND BIAS
Xlimiter terminal 0 vrect vref ib_lim 0 limiter
Xbias vrect ib_lim ib_err ib_por bias_ok 0 bias
XMerr ib_err ib_err vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XMpor ib_por ib_por vrect vrect sg13_hv_pmos w=12u l=2u ng=4

Vref vref_src 0 {vref}
Rref vref_src vref 10k

.control
dc Vsource 2.6 4.4 0.01
let i_shunt = (v(source) - v(terminal)) / 21
set wr_singlescale
set wr_vecnames
wrdata model_limiter.txt v(vrect) i_shunt
.endc
.end
