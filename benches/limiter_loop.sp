limiter loop gain while clamping

* THEVENIN EQUIVALENTS OF THE RECTIFIER
* Two copies of the clamp are solved at once. The measured case is the bridge's own 3.3 V
* behind 40 Ohm, the conservative case is 4.0 V behind 36 Ohm. The envelope inductance is
* (pi^2/4) times the 1.0 uH coil in both. The shunt pair sits on the coil terminals, ahead of
* the high-side PMOS, so 15 Ohm of each source resistance (the PMOS's share of r'ON, scaled by
* pi^2/8 like the rest) is placed between the terminal node and vrect.
Vmeasured measured_src 0 3.3
Rmeasured measured_src measured_mid 25
Lmeasured measured_mid measured_term 2.47u
Rmeasured_high measured_term measured 15
Xreservoir_measured measured 0 reservoir

Vstrong strong_src 0 4.0
Rstrong strong_src strong_mid 21
Lstrong strong_mid strong_term 2.47u
Rstrong_high strong_term strong 15
Xreservoir_strong strong 0 reservoir

* LOOP BREAKS
* Everything the limiter takes from vrect passes its vrect pin, so a series source there gives
* exactly the loop gain, whose zeros of 1 + T are the closed-loop poles. Only coil_p carries
* the clamp current; coil_n sits at vss, where its device adds its gate load and no current.
Vbreak_measured measured_lim measured dc 0 ac 1
Vbreak_strong strong_lim strong dc 0 ac 1

* LIMITERS AND BIAS
.include cells/bias.spice
.include cells/capacitor_arrays.spice
XLIM_measured measured_term 0 measured_lim vref_measured ib_lim_measured 0 limiter
XBIAS_measured measured_lim ib_lim_measured ib_err_measured ib_por_measured ok_measured 0 bias
XMERR_measured ib_err_measured ib_err_measured measured_lim measured_lim sg13_hv_pmos w=2u l=2u ng=1
XMPOR_measured ib_por_measured ib_por_measured measured_lim measured_lim sg13_hv_pmos w=2u l=2u ng=1
XCOK_measured ok_measured 0 cparasitic c=5f

XLIM_strong strong_term 0 strong_lim vref_strong ib_lim_strong 0 limiter
XBIAS_strong strong_lim ib_lim_strong ib_err_strong ib_por_strong ok_strong 0 bias
XMERR_strong ib_err_strong ib_err_strong strong_lim strong_lim sg13_hv_pmos w=2u l=2u ng=1
XMPOR_strong ib_por_strong ib_por_strong strong_lim strong_lim sg13_hv_pmos w=2u l=2u ng=1
XCOK_strong ok_strong 0 cparasitic c=5f

* REFERENCES
* Each case has its own 10 kOhm reference, so the two AC stimuli cannot couple through it.
Vref_measured vref_measured_src 0 {vref}
Rref_measured vref_measured_src vref_measured 10k
Vref_strong vref_strong_src 0 {vref}
Rref_strong vref_strong_src vref_strong 10k

.control
op
let measured_v = v(measured)
let measured_ma = (3.3 - v(measured_term))/25*1000
let strong_v = v(strong)
let strong_ma = (4.0 - v(strong_term))/21*1000
echo "vclamp_measured_v = $&measured_v"
echo "iclamp_measured_ma = $&measured_ma"
echo "vclamp_v = $&strong_v"
echo "iclamp_ma = $&strong_ma"

ac dec 40 100 2g
let loop_measured = -v(measured)/v(measured_lim)
let loop_strong = -v(strong)/v(strong_lim)
wrdata limiter_loop_measured.txt real(loop_measured) imag(loop_measured)
wrdata limiter_loop.txt real(loop_strong) imag(loop_strong)
.endc

.end
