.subckt regulator vrect vref vout gate fb vref_soft bias_ok vss

* PASS DEVICE
* gm near 10 mS at 2 mA; 0.35 V dropout at ss_cold
XMPASS vout gate vrect vrect sg13_hv_pmos w=600u l=0.4u ng=60

* GATE HOLD
* pass gate at vrect until the bias is good
XMHOLD gate bias_ok vrect vrect sg13_hv_pmos w=2u l=0.4u ng=1
XMBADP bias_bad bias_ok vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1
XMBADN bias_bad bias_ok vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* SOFT START
* 1 us time constant; discharged until the bias is good
XRSS1 vref ss_mid vss rhigh w=0.5u l=180u b=0
XRSS2 ss_mid vref_soft vss rhigh w=0.5u l=180u b=0
XCSS vref_soft vss cap_cmim w=30u l=30u
XMSSD vref_soft bias_bad vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* FEEDBACK DIVIDER
* 2:1, about 2 uA; four 75 kOhm units a leg
XRU1 vout up1 vss rppd w=0.5u l=144u b=0
XRU2 up1 up2 vss rppd w=0.5u l=144u b=0
XRU3 up2 up3 vss rppd w=0.5u l=144u b=0
XRU4 up3 fb vss rppd w=0.5u l=144u b=0
XRL1 fb lo1 vss rppd w=0.5u l=144u b=0
XRL2 lo1 lo2 vss rppd w=0.5u l=144u b=0
XRL3 lo2 lo3 vss rppd w=0.5u l=144u b=0
XRL4 lo3 vss vss rppd w=0.5u l=144u b=0
* Cff matches the erramp input and wiring on fb
XCFF vout fb cap_cmim w=22u l=22u

* BLEED
* 15 uA keeps the pass device's gm up at no load
XRB1 vout bleed1 vss rppd w=0.5u l=80u b=0
XRB2 bleed1 vss vss rppd w=0.5u l=80u b=0

* WIRE LOADS
XCW1 gate vss cparasitic c=20f
XCW2 fb vss cparasitic c=10f
XCW3 vref_soft vss cparasitic c=5f
.ends regulator
