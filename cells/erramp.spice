.subckt erramp vrect inp inn out pull hold ibias vss

* BIAS MIRROR
XMPB ibias ibias vrect vrect sg13_hv_pmos w=2u l=2u ng=1

* TAIL
* 7 x 2 uA
XMT tail ibias vrect vrect sg13_hv_pmos w=14u l=2u ng=7

* INPUT PAIR
* weak inversion for gm; own n-well on the tail for headroom
XMIN ref_side inn tail tail sg13_hv_pmos w=100u l=1u ng=10
XMIP fb_side inp tail tail sg13_hv_pmos w=100u l=1u ng=10

* DIODE LOADS
* weak inversion, so the pair stays out of triode while the soft start is near 0 V
XMDN ref_side ref_side vss vss sg13_hv_nmos w=50u l=1u ng=5
XMDP fb_side fb_side vss vss sg13_hv_nmos w=50u l=1u ng=5

* OUTPUT MIRRORS
* out1 sits between a PMOS copy of the fb side and an NMOS copy of the reference side, so it is
* referred to vrect like the pass gate, and the Miller capacitor sees no change when vrect moves.
* The NMOS copies have the diodes' size, so each side's 7 uA is copied 1:1; the PMOS pair is a
* 1:1 mirror of its own.
XMON out1 ref_side vss vss sg13_hv_nmos w=50u l=1u ng=5
XMFP up_side fb_side vss vss sg13_hv_nmos w=50u l=1u ng=5
XMUD up_side up_side vrect vrect sg13_hv_pmos w=40u l=1u ng=4
XMUO out1 up_side vrect vrect sg13_hv_pmos w=40u l=1u ng=4

* HOLD
* out1 is held low with the pass gate, so the loop starts from the pass device off
XMHOLD out1 hold vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* SECOND STAGE
* 14 uA from vrect; gm2 over the pass gate sets the second pole
XMS2 out out1 vrect vrect sg13_hv_pmos w=40u l=0.5u ng=4
* The sink copies the fb side at 2:1, so a falling rail pulls the pass gate down with up to
* twice its quiescent 14 uA.
XMSK out fb_side vss vss sg13_hv_nmos w=100u l=1u ng=10

* OVERSHOOT COMPARATOR
* pull rises once inp is about 25 mV above inn (2:1 pair in weak inversion); it drives the
* regulator's rail pull-down, which the linear loop alone is too slow to replace on a load release
XMKT ctail ibias vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XMKB cmp_diode inp ctail ctail sg13_hv_pmos w=20u l=1u ng=2
XMKA pull inn ctail ctail sg13_hv_pmos w=10u l=1u ng=1
XMKD cmp_diode cmp_diode vss vss sg13_hv_nmos w=2u l=2u ng=1
XMKO pull cmp_diode vss vss sg13_hv_nmos w=2u l=2u ng=1

* MILLER COMPENSATION
* zero near 140 kHz, proportional gain gm1 Rz about 6; lower than the gain the step alone would
* take, because the pass gate's tracking capacitor lowers the second pole
XRZ out zmid vss rppd w=0.5u l=60u b=0
* 36 pF in five plates, each under the kit's largest MIM plate
XCC1 zmid out1 cap_cmim w=69.32u l=69.32u
XCC2 zmid out1 cap_cmim w=69.32u l=69.32u
XCC3 zmid out1 cap_cmim w=69.32u l=69.32u
XCC4 zmid out1 cap_cmim w=69.32u l=69.32u
XCC5 zmid out1 cap_cmim w=69.32u l=69.32u

* WIRE LOADS
XCW1 out1 vss cparasitic c=5f
XCW2 out vss cparasitic c=10f
XCW3 tail vss cparasitic c=5f
XCW4 pull vss cparasitic c=5f
.ends erramp
