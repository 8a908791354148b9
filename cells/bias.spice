.subckt bias vrect ib_lim ib_err ib_por bias_ok vss

* CONSTANT-GM CORE
* 1 uA per branch, 4:1 NMOS pair
XMN1 nbias nbias vss vss sg13_hv_nmos w=4u l=2u ng=1
XMN2 nsrc_drain nbias nsrc vss sg13_hv_nmos w=16u l=2u ng=4
* sets 1 uA with the 4:1 pair
XRS nsrc vss vss rppd w=0.5u l=125u b=0
* long PMOS mirror, low Vsg for 1.6 V supply
XMP1 nsrc_drain nsrc_drain vrect vrect sg13_hv_pmos w=8u l=2u ng=1
XMP2 nbias nsrc_drain vrect vrect sg13_hv_pmos w=8u l=2u ng=1

* START-UP
* weak pull-up, about 0.3 uA at 3.3 V; the kick capacitor lifts sense on a fast vrect ramp,
* which the long pull-up's own channel capacitance would otherwise hold low
XMSU sense vss vrect vrect sg13_hv_pmos w=0.3u l=100u ng=1
XCKICK vrect sense cap_cmim w=8u l=8u
XMSD sense nbias vss vss sg13_hv_nmos w=4u l=2u ng=1
XMST nsrc_drain sense nbias vss sg13_hv_nmos w=1u l=1u ng=1

* BIAS GOOD
* 1 uA copy of the core current against a pull-down that sense drives while the core is off.
* A resistor pull-down here kept ngspice's operating point from converging at ss_cold.
XMOKM ok_sense nsrc_drain vrect vrect sg13_hv_pmos w=8u l=2u ng=1
XMOKD ok_sense sense vss vss sg13_hv_nmos w=1u l=1u ng=1
XMOK1P ok_bar ok_sense vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1
XMOK1N ok_bar ok_sense vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMOK2P bias_ok ok_bar vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1
XMOK2N bias_ok ok_bar vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* OUTPUT SINKS
* 2 uA each
XMLIM ib_lim nbias vss vss sg13_hv_nmos w=8u l=2u ng=2
XMERR ib_err nbias vss vss sg13_hv_nmos w=8u l=2u ng=2
XMPOR ib_por nbias vss vss sg13_hv_nmos w=8u l=2u ng=2

* WIRE LOADS
XCW1 nbias vss cparasitic c=10f
XCW2 nsrc_drain vss cparasitic c=5f
XCW3 bias_ok vss cparasitic c=5f
XCW4 ok_sense vss cparasitic c=5f
.ends bias
