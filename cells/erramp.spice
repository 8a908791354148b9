.subckt erramp vrect inp inn out pull hold ibias vss

* BIAS MIRROR
XMPB ibias ibias vrect vrect sg13_hv_pmos w=2u l=2u ng=1

* TAIL
* 7 x 2 uA
XMT tail ibias vrect vrect sg13_hv_pmos w=14u l=2u ng=7

* INPUT PAIR
* weak inversion for gm; own n-well on the tail for headroom
XMIN diode inn tail tail sg13_hv_pmos w=100u l=1u ng=10
XMIP out1 inp tail tail sg13_hv_pmos w=100u l=1u ng=10

* MIRROR LOAD
* weak inversion, so the pair stays out of triode while the soft start is near 0 V
XMLD diode diode vss vss sg13_hv_nmos w=50u l=1u ng=5
XMLO out1 diode vss vss sg13_hv_nmos w=50u l=1u ng=5

* FIRST-STAGE CLAMP
* off in regulation; keeps out1 within a threshold above the mirror node, so the drive to the
* pass gate and the charge on the Miller capacitor stay bounded while the rail is still low.
* There is no clamp the other way, which kept the second stage on after an overshoot.
XMCU out1 out1 diode vss sg13_hv_nmos w=1u l=1u ng=1
* out1 is held low with the pass gate, so the loop starts from the pass device off
XMHOLD out1 hold vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* SECOND STAGE
* 14 uA; gm2 over the pass gate sets the second pole
XMS2 out out1 vss vss sg13_hv_nmos w=20u l=0.5u ng=4
XML out ibias vrect vrect sg13_hv_pmos w=14u l=2u ng=7

* OVERSHOOT COMPARATOR
* pull rises once inp is about 25 mV above inn (2:1 pair in weak inversion); it drives the
* regulator's rail pull-down, which the linear loop alone is too slow to replace on a load release
XMKT ctail ibias vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XMKB cmp_diode inp ctail ctail sg13_hv_pmos w=20u l=1u ng=2
XMKA pull inn ctail ctail sg13_hv_pmos w=10u l=1u ng=1
XMKD cmp_diode cmp_diode vss vss sg13_hv_nmos w=2u l=2u ng=1
XMKO pull cmp_diode vss vss sg13_hv_nmos w=2u l=2u ng=1
* The same output pulls the pass gate up, because the second stage's 14 uA load alone slews the
* gate against the Miller capacitor at only 0.4 V/us.
XMKN lift_bar pull vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMKL lift_bar ibias vrect vrect sg13_hv_pmos w=1u l=2u ng=1
XMKU out lift_bar vrect vrect sg13_hv_pmos w=4u l=0.4u ng=1
* and resets the integrator, so the loop restarts from the pass device off
XMKR out1 pull vss vss sg13_hv_nmos w=1u l=1u ng=1

* MILLER COMPENSATION
* zero near 100 kHz, proportional gain gm1 Rz about 8
XRZ out zmid vss rppd w=0.5u l=85u b=0
XCC zmid out1 cap_cmim w=155u l=155u

* WIRE LOADS
XCW1 out1 vss cparasitic c=5f
XCW2 out vss cparasitic c=10f
XCW3 tail vss cparasitic c=5f
XCW4 pull vss cparasitic c=5f
.ends erramp
