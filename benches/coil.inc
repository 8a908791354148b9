* Series-tuned receive coil, balanced, outside the core
* amp: open-circuit peak differential amplitude; the carrier starts at 0.5 us and ramps for 0.5 us.
* A gap (carrier off) starts at tgap and lasts gapw, with 20 ns envelope edges.
.subckt coil_source coil_p coil_n amp=2.5 ctune=138p tgap=1 gapw=1u
Vlevel level 0 {amp}
Xtank coil_p coil_n level coil_tank ctune={ctune} tgap={tgap} gapw={gapw}
.ends coil_source

* The same coil with its open-circuit amplitude in volts on the node level, set by the testbench.
.subckt coil_tank coil_p coil_n level ctune=138p tgap=1 gapw=1u
.param fc=13.56e6 lcoil=1.0u qcoil=20
.param rcoil={2*3.14159265*fc*lcoil/qcoil}

* envelope and carrier
Benv env 0 V={min(1, max(0, (time-0.5u)/0.5u)) * (1 - min(1, max(0, (time-tgap)/20n)) + min(1, max(0, (time-tgap-gapw)/20n)))}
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
.ends coil_tank
