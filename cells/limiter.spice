.subckt limiter coil_p coil_n vrect vref ibias vss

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
XM1 d1 vref tail tail sg13_hv_pmos w=40u l=1u ng=8
XM2 d2 sense tail tail sg13_hv_pmos w=40u l=1u ng=8

* INPUT LOADS
* Loads and mirrors are long and in strong inversion, so their threshold mismatch moves the
* mirror ratios, and with them the clamp level, as little as the area allows.
XMD1 d1 d1 vss vss sg13_hv_nmos w=2u l=8u ng=1
XMD2 d2 d2 vss vss sg13_hv_nmos w=2u l=8u ng=1

* PULL-DOWN
* 10:1, idle in triode
XMPD gate d2 vss vss sg13_hv_nmos w=20u l=8u ng=2

* PULL-UP
* 2:1, then 5:1
XMPN pu d1 vss vss sg13_hv_nmos w=4u l=8u ng=1
XMPU1 pu pu vrect vrect sg13_hv_pmos w=4u l=4u ng=1
XMPU2 gate pu vrect vrect sg13_hv_pmos w=20u l=4u ng=2

* SENSE DIVIDER
* 14 and 4 units of 232 um, 13.5 MOhm, tap at 2/9. The clamp sits near 2.78 V, 2.70 V from the
* tap plus the offset that the bias sink's 2 uA costs the OTA.
XRS_top vrect sense vss rhigh w=0.5u l=3248u b=0
XRS_bottom sense vss vss rhigh w=0.5u l=928u b=0
* The bottom capacitor is trimmed for the pair's gate and the plates' own parasitics, so the
* ratio at the carrier stays within 5% of the resistors' at every corner. A low ratio raises
* the clamp level on every fast edge until the divider settles, which takes about 2 us.
XCS_top vrect sense cap_cmim w=16u l=16u
XCS_bottom sense vss cap_cmim w=27.6u l=27.6u

* GATE HOLD
* The hold switch keeps the gate low until the local bias runs. The kick capacitor lets the
* hold node follow a fast vrect edge, which the 20 MOhm pull-up alone would not.
XRH vrect hold vss rhigh w=0.5u l=7350u b=0
* beats the pull-up's own capacitance
XCH vrect hold cap_cmim w=20u l=20u
* released once alive passes Vth
XMRL hold alive vss vss sg13_hv_nmos w=4u l=0.5u ng=1
* sinks the feedforward current during the ramp
XMH gate hold vss vss sg13_hv_nmos w=40u l=0.45u ng=4
* 4 MOhm, unpowered gate
XRG gate vss vss rhigh w=0.5u l=1500u b=0

* BIAS INPUT
* The bias block's 2 uA sink joins the gate pull-down through a cascode, so it draws nothing
* while the gate is low.
XMBC gate alive ibias vss sg13_hv_nmos w=2u l=1u ng=1

* COMPENSATION
* The Miller capacitors turn the shunt into a damping resistor above the coil resonance. Until
* vrect passes one threshold, only the small one is on the gate, and it couples about a third
* of the start-up ramp while the shunt cannot conduct yet.
* 0.5 pF
XCFF vrect gate cap_cmim w=18u l=18u
* 1 pF
XCX gate vss cap_cmim w=25.5u l=25.5u

* SWITCHED FEEDFORWARD
* 9 pF more joins the Miller capacitor once vrect passes one threshold, when the hold already
* pins gate and plate at vss. After the release a fast vrect edge drives the gate with about 85%
* of its swing, which clamps the first peak after carrier on and the return of the carrier after
* a gap, long before the OTA can move the gate.
* The switch gate is on vrect, not on alive. A switch that is barely on at a high shunt gate
* puts its resistance in series with the capacitor near the loop crossover, which cost up to
* 40 degrees of margin at sf.
* two halves, each under the kit's largest MIM device
XCK1 vrect kick cap_cmim w=55u l=55u
XCK2 vrect kick cap_cmim w=55u l=55u
XMKS kick vrect gate vss sg13_hv_nmos w=40u l=0.45u ng=4
XMKR kick hold vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* SHUNT PAIR
* One device from each coil terminal to vss, so the excess coil current returns through the
* bridge's low side and never passes the reservoir. Each device carries the whole clamp current
* in its half cycle.
XMS_p coil_p gate vss vss sg13_hv_nmos w=480u l=0.45u ng=48
XMS_n coil_n gate vss vss sg13_hv_nmos w=480u l=0.45u ng=48

.ends limiter
