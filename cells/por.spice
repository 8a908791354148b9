.subckt por vrect vout vref ibias rst_n vss

* BIAS MIRROR
* 2 uA from the bias block
XMbias ibias ibias vrect vrect sg13_hv_pmos w=12u l=2u ng=4
* 1 uA tail
XMtail tail ibias vrect vrect sg13_hv_pmos w=6u l=2u ng=2
* 0.5 uA each
XMload2 cmp ibias vrect vrect sg13_hv_pmos w=3u l=2u
XMrtail replica ibias vrect vrect sg13_hv_pmos w=3u l=2u

* VOUT DIVIDER
* 37.6 kOhm units: 8 above the tap, 9 and 4.5 below. Hold shorts the bottom 4.5 units, which puts the
* trip at 1.133 V rising and 0.956 V falling.
XRdiv_top vout tap vss rppd w=1u l=1168u b=0
XRdiv_mid tap hyst vss rppd w=1u l=1314u b=0
XRdiv_bottom hyst vss vss rppd w=1u l=657u b=0
* on while reset is held
XMhyst hyst hold vss vss sg13_lv_nmos w=1u l=0.5u

* COMPARATOR
* weak inversion, 40 um2 for offset
XMina pair_a tap tail tail sg13_hv_pmos w=20u l=2u ng=4
XMinb pair_b vref tail tail sg13_hv_pmos w=20u l=2u ng=4
XMloada pair_a pair_b vss vss sg13_hv_nmos w=4u l=4u
XMloadb pair_b pair_b vss vss sg13_hv_nmos w=4u l=4u
* same density as the load
XMgain cmp pair_a vss vss sg13_hv_nmos w=2u l=2u

* VRECT UNDERVOLTAGE
* The replica input device is narrower than the pair, so its tail runs out of headroom first and vrect_ok falls near 1.45 V, above the point where the comparator fails. The rhigh load keeps vrect_ok low when no bias current flows.
XMreplica vrect_ok vref replica replica sg13_hv_pmos w=1u l=2u
* about 2 MOhm
XRok vrect_ok vss vss rhigh w=0.5u l=600u b=0
* With the capacitor vrect_ok follows the mean of vrect over a few carrier cycles. At 2.5 V and
* 2 mA the ripple troughs of vrect reach the trip, and after a fall of the coil amplitude they
* stayed there for about 0.2 us, which asserted reset on a good rail.
* about 0.2 pF, 0.35 us with the resistor at nominal values
XCok vrect_ok vss cap_cmim w=11u l=11u

* RESET HOLD
* Hold is pulled up by a weak long-channel PMOS and pulled down only while both vrect_ok and cmp are high, so reset is asserted whenever either path lacks current.
XMpull hold vss vout vout sg13_lv_pmos w=0.15u l=20u
XMstackok hold vrect_ok stack vss sg13_hv_nmos w=1u l=0.45u
XMstackcmp stack cmp vss vss sg13_hv_nmos w=1u l=0.45u

* DELAY
* The capacitor charges from vout through rppd rather than from a bias mirror, because the bias current spreads too far over the corners for a 2 to 6 us window.
XMgate charge hold vout vout sg13_lv_pmos w=1u l=0.5u
XRdelay charge ramp vss rppd w=0.5u l=1800u b=0
XMclear ramp hold vss vss sg13_lv_nmos w=1u l=0.5u
* 4 pF, RC about 3.8 us
XCdelay ramp vss cap_cmim w=52u l=52u

* COLLAPSE FORCE
* When the carrier stops at 4.0 V, vrect stays up but vout collapses, so the vout-domain logic
* loses its state and the last inverter follows vout back up. The comparator's own domain
* pulls rst_n and the delay capacitor low until the rail is back above the rising trip.
XMcmpbarp cmp_bar cmp vrect vrect sg13_hv_pmos w=1u l=0.5u
XMcmpbarn cmp_bar cmp vss vss sg13_hv_nmos w=1u l=0.5u
XMforce rst_n cmp_bar vss vss sg13_hv_nmos w=2u l=0.45u
XMrampforce ramp cmp_bar vss vss sg13_hv_nmos w=1u l=0.45u

* SCHMITT TRIGGER
XMsp1 schmitt_p ramp vout vout sg13_lv_pmos w=0.3u l=1u
XMsp2 schmitt_out ramp schmitt_p vout sg13_lv_pmos w=0.3u l=1u
XMsp3 vss schmitt_out schmitt_p vout sg13_lv_pmos w=0.3u l=1u
XMsn1 schmitt_n ramp vss vss sg13_lv_nmos w=0.3u l=1u
XMsn2 schmitt_out ramp schmitt_n vss sg13_lv_nmos w=0.3u l=1u
XMsn3 vout schmitt_out schmitt_n vss sg13_lv_nmos w=0.3u l=1u

* OUTPUT
XMoutp rst_n schmitt_out vout vout sg13_lv_pmos w=1u l=0.13u
XMoutn rst_n schmitt_out vss vss sg13_lv_nmos w=0.5u l=0.13u

* WIRE LOADS
XCw1 tap vss cparasitic c=3f
XCw2 pair_a vss cparasitic c=2f
XCw3 cmp vss cparasitic c=3f
XCw4 vrect_ok vss cparasitic c=3f
XCw5 hold vss cparasitic c=5f
XCw6 schmitt_out vss cparasitic c=2f
XCw7 rst_n vss cparasitic c=5f
.ends por
