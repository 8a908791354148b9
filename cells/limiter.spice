.subckt limiter vrect vref ibias vss

* LOCAL BIAS
* The tail is set by a resistor from vrect, so the limiter works before the bias block runs.
* 0.15 uA at 2.3 V
XMR pbias pbias vrect vrect sg13_hv_pmos w=2u l=2u ng=1
* alive tap at 0.82
XRR_top pbias alive vss rhigh w=0.5u l=680u b=0
XRR_bottom alive vss vss rhigh w=0.5u l=3000u b=0
* The kick capacitor lifts alive on a fast vrect edge, which the 10 MOhm string alone
* would hold back for about a microsecond.
XCR_top vrect alive cap_cmim w=9u l=9u
* 7:1, 1 uA tail
XMT tail pbias vrect vrect sg13_hv_pmos w=14u l=2u ng=7

* INPUT PAIR
* weak inversion, 150 mV steers all
XM1 d1 vref tail tail sg13_hv_pmos w=20u l=1u ng=4
XM2 d2 sense tail tail sg13_hv_pmos w=20u l=1u ng=4

* INPUT LOADS
XMD1 d1 d1 vss vss sg13_hv_nmos w=1u l=2u ng=1
XMD2 d2 d2 vss vss sg13_hv_nmos w=1u l=2u ng=1

* PULL-DOWN
* 10:1, idle in triode
XMPD gate d2 vss vss sg13_hv_nmos w=10u l=2u ng=2

* PULL-UP
* 2:1, then 5:1
XMPN pu d1 vss vss sg13_hv_nmos w=2u l=2u ng=1
XMPU1 pu pu vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XMPU2 gate pu vrect vrect sg13_hv_pmos w=10u l=2u ng=2

* SENSE DIVIDER
* 12 MOhm, tap at 0.199
XRS_top vrect sense vss rhigh w=0.5u l=3534u b=0
XRS_bottom sense vss vss rhigh w=0.5u l=878u b=0
* The bottom capacitor is trimmed for the pair's gate and the plates' own parasitics, so the
* ratio at the carrier stays within 5% of the resistors' at every corner. A low ratio raises
* the clamp level on every fast edge until the divider settles, which takes about 2 us.
XCS_top vrect sense cap_cmim w=16u l=16u
XCS_bottom sense vss cap_cmim w=30.9u l=30.9u

* GATE HOLD
* The hold switch keeps the gate low until the local bias runs. The kick capacitor lets the
* hold node follow a fast vrect edge, which the 20 MOhm pull-up alone would not.
XRH vrect hold vss rhigh w=0.5u l=7350u b=0
* beats the pull-up's own capacitance
XCH vrect hold cap_cmim w=20u l=20u
* released once alive passes Vth
XMRL hold alive vss vss sg13_hv_nmos w=4u l=0.5u ng=1
* sinks the Miller current early
XMH gate hold vss vss sg13_hv_nmos w=10u l=0.45u ng=2
* 4 MOhm, unpowered gate
XRG gate vss vss rhigh w=0.5u l=1500u b=0

* BIAS INPUT
* The bias block's 2 uA sink joins the gate pull-down through a cascode, so it draws nothing
* while the gate is low.
XMBC gate alive ibias vss sg13_hv_nmos w=2u l=1u ng=1

* COMPENSATION
* The Miller capacitor turns the shunt into a damping resistor above the coil resonance. Until
* alive is up, only the small one is on the gate, so a 0.3 us start-up ramp couples about an
* eighth of its swing and the shunt stays off.
* 0.5 pF
XCFF vrect gate cap_cmim w=18u l=18u
* 2 pF
XCX gate vss cap_cmim w=36u l=36u

* SWITCHED FEEDFORWARD
* Once alive is up, 4.5 pF more joins the Miller capacitor, so a fast vrect edge drives the
* gate with about 60% of its swing. This clamps the return of the carrier after a gap, when
* vrect rises from below 2 V to the clamp within two carrier cycles, long before the OTA can
* move the gate. The reset switch keeps the plate at vss while hold is high.
XCK vrect kick cap_cmim w=55u l=55u
XMKS kick alive gate vss sg13_hv_nmos w=40u l=0.45u ng=4
XMKR kick hold vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* SHUNT
* 19 mA at 1.1 V gate, tt
XMS vrect gate vss vss sg13_hv_nmos w=480u l=0.45u ng=48

.ends limiter
