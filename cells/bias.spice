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
* weak pull-up, about 0.3 uA at 3.3 V
XMSU sense vss vrect vrect sg13_hv_pmos w=0.3u l=100u ng=1
XMSD sense nbias vss vss sg13_hv_nmos w=4u l=2u ng=1
XMST nsrc_drain sense nbias vss sg13_hv_nmos w=1u l=1u ng=1

* BIAS GOOD
XMOKP bias_ok sense vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1
XMOKN bias_ok sense vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* OUTPUT SINKS
* 2 uA each
XMLIM ib_lim nbias vss vss sg13_hv_nmos w=8u l=2u ng=2
XMERR ib_err nbias vss vss sg13_hv_nmos w=8u l=2u ng=2
XMPOR ib_por nbias vss vss sg13_hv_nmos w=8u l=2u ng=2

* WIRE LOADS
XCW1 nbias vss cparasitic c=10f
XCW2 nsrc_drain vss cparasitic c=5f
XCW3 bias_ok vss cparasitic c=5f
.ends bias
