.subckt regulator vrect vref vout gate fb vref_soft pull bias_bad bias_ok vss

* PASS DEVICE
* 800 um, so 2 mA still flows at the reservoir's troughs just after a load step at -20 C; more
* width lowers the gate pole and the 2 mA loop margin
XMPASS vout gate vrect vrect sg13_hv_pmos w=800u l=0.4u ng=80
* 1.3 pF beside the wider device's own gate-source capacitance, so the gate follows the 0.9 V
* carrier ripple of the 60 pF reservoir and the pass current stays flat; without it the rail
* rippled 14 mV at 2.5 V and 2 mA
XCTRACK vrect gate cap_cmim w=29.4u l=29.4u

* READY DELAY
* ready follows bias_ok up after about 1 us and down at once, so the soft-start capacitor is
* at its pedestal and vrect has finished its start-up swing before the amplifier takes the gate.
* The delay node is set to vrect while bias_ok is low and runs down through the resistor once it
* rises. In the ready state it rests at vss, and the inverters on vrect hold ready at vrect and
* bias_bad at vss at any slew of vrect. A delayed node that has to follow vrect lags a fast rise,
* and the hold then pulls the pass gate up.
* minimum switches; the resistor sets the current
XMDLYP delay bias_ok vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1
XMDLYN delay_low bias_ok vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* about 1.8 MOhm and 0.75 pF; the inverter trips after 1.1 us at tt (0.6 to 1.7 us)
XRDLY delay delay_low vss rhigh w=0.5u l=600u b=0
XCDLY delay vss cap_cmim w=22u l=22u
* the wider PMOS keeps ready on the carrier ripple of vrect with the hold's gate as load
XMRDYP ready delay vrect vrect sg13_hv_pmos w=2u l=0.5u ng=1
XMRDYN ready delay vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMBADP bias_bad ready vrect vrect sg13_hv_pmos w=1u l=0.5u ng=1
XMBADN bias_bad ready vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* GATE HOLD
* pass gate at vrect until ready; strong enough to charge the Miller capacitor at the vrect slew
XMHOLD gate ready vrect vrect sg13_hv_pmos w=20u l=0.4u ng=2

* SOFT START
* 0.9 us time constant from a 0.19 to 0.32 V pedestal. The amplifier's input pair has too little
* headroom near 0 V and can steer the wrong way there, so the ramp starts above it.
XRSS vref vref_soft vss rhigh w=0.5u l=240u b=0
XCSS vref_soft vss cap_cmim w=30u l=30u
XMSSD vref_soft bias_bad pedestal vss sg13_hv_nmos w=2u l=0.5u ng=1
XMPED pedestal pedestal vss vss sg13_lv_nmos w=1u l=1u ng=1
* The reference is kept within a threshold of fb, so after the rail collapses (a carrier gap
* with the bias still running) the loop comes back on a fresh ramp instead of a wound-up one.
XMTRACK vref_soft vref_soft fb vss sg13_lv_nmos w=2u l=0.5u ng=1

* FEEDBACK DIVIDER
* 2:1, 300 kOhm a leg, 2 uA
XRU vout fb vss rppd w=0.5u l=576u b=0
XRL fb vss vss rppd w=0.5u l=576u b=0
* Cff at least the amplifier and comparator gate capacitance on fb, so the divider stays flat
XCFF vout fb cap_cmim w=22u l=22u

* RAIL PULL-DOWN
* about 2 mA with pull at 1.3 V
XMPULL vout pull vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* BLEED
* 15 uA keeps the pass device's gm up at no load
XRB vout vss vss rppd w=0.5u l=160u b=0

* WIRE LOADS
XCW1 gate vss cparasitic c=20f
XCW2 fb vss cparasitic c=10f
XCW3 vref_soft vss cparasitic c=5f
XCW4 ready vss cparasitic c=5f
.ends regulator
