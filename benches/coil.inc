* Series-tuned receive coil, balanced, outside the core
* amp: open-circuit peak differential amplitude; the carrier starts at 0.5 us and ramps for 0.5 us.
* A gap (carrier off) starts at tgap and lasts gapw, with 20 ns envelope edges.
* The amplitude steps to amp2 at tup and back to amp at tdown, with 20 ns edges. The defaults put
* both steps after the end of any run.
.subckt coil_source coil_p coil_n amp=2.5 ctune=138p tgap=1 gapw=1u amp2=2.5 tup=1 tdown=1
.param fc=13.56e6 lcoil=1.0u qcoil=20
.param rcoil={2*3.14159265*fc*lcoil/qcoil}

* envelope, amplitude and carrier
Benv env 0 V={min(1, max(0, (time-0.5u)/0.5u)) * (1 - min(1, max(0, (time-tgap)/20n)) + min(1, max(0, (time-tgap-gapw)/20n)))}
Blevel level 0 V={amp + (amp2-amp) * (min(1, max(0, (time-tup)/20n)) - min(1, max(0, (time-tdown)/20n)))}
Bsrc_p src_p 0 V=v(level)/2 * v(env) * sin(2*3.14159265*fc*(time-0.5u))
Bsrc_n src_n 0 V=-v(level)/2 * v(env) * sin(2*3.14159265*fc*(time-0.5u))

* coil and tuning, split between the legs
Rleg_p src_p lp {rcoil/2}
Lleg_p lp cp {lcoil/2}
Cleg_p cp coil_p {2*ctune}
Rleg_n src_n ln {rcoil/2}
Lleg_n ln cn {lcoil/2}
Cleg_n cn coil_n {2*ctune}

* pads and DC return
Cpad_p coil_p 0 0.2p
Cpad_n coil_n 0 0.2p
Rtap_p coil_p 0 100Meg
Rtap_n coil_n 0 100Meg
.ends coil_source
