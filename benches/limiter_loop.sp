limiter loop gain while clamping

* RECTIFIER THEVENIN EQUIVALENT
* 4.0 V is fixed on purpose. The envelope inductance is (pi^2/4) times the 1.0 uH coil.
Vsrc src 0 4.0
Rth src mid 36
Lth mid vrect 2.47u
XCres vrect 0 cap_cmim w=577u l=577u

* LOOP BREAK
* The limiter is a one-port on vrect, so the break sits in its supply wire. A series source
* gives exactly Z(source) times Y(limiter), whose zeros are the closed-loop poles.
Vbreak vlim vrect dc 0 ac 1

* DEVICES
XLIM vlim vref ibias 0 limiter
XBIAS vlim ibias ib_err ib_por bias_ok 0 bias

* NEXT STAGES OF THE BIAS
XMERR ib_err ib_err vlim vlim sg13_hv_pmos w=2u l=2u ng=1
XMPOR ib_por ib_por vlim vlim sg13_hv_pmos w=2u l=2u ng=1
XCOK bias_ok 0 cparasitic c=5f

* REFERENCE
Vref vref_src 0 {vref}
Rref vref_src vref 10k

.control
op
let vclamp = v(vrect)
let ishunt = (4.0 - v(vrect))/36*1000
echo "vclamp_v = $&vclamp"
echo "iclamp_ma = $&ishunt"

ac dec 40 100 2g
let loop_gain = -v(vrect)/v(vlim)
wrdata limiter_loop.txt real(loop_gain) imag(loop_gain)
.endc

.end
