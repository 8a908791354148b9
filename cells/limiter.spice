.subckt limiter vrect vref ibias vss

* BIAS MIRROR
* 4:1, 0.5 uA tail
XMB ibias ibias vrect vrect sg13_hv_pmos w=8u l=2u ng=4
XMT tail ibias vrect vrect sg13_hv_pmos w=2u l=2u ng=1

* INPUT PAIR
* The output is taken on the vref side, so a low vrect sinks the shunt gate.
XM1 gate vref tail tail sg13_hv_pmos w=10u l=1u ng=1
XM2 load sense tail tail sg13_hv_pmos w=10u l=1u ng=1

* LOAD MIRROR
XM3 load load vss vss sg13_hv_nmos w=2u l=4u ng=1
XM4 gate load vss vss sg13_hv_nmos w=2u l=4u ng=1

* SENSE DIVIDER
* 14 MOhm, tap at 0.195
XRS_top vrect sense vss rhigh w=0.5u l=3520u b=0
XRS_bottom sense vss vss rhigh w=0.5u l=856u b=0

* GATE DIVIDER
* The gate sits at vrect/3 through a compensated divider, so the shunt clamps on its own
* before the bias exists and the OTA only trims the level. XCA plus the shunt's Cgd must
* stay near half of XCB plus its Cgs, or the divider is no longer flat.
XRG_top vrect gate vss rhigh w=0.5u l=4400u b=0
XRG_bottom gate vss vss rhigh w=0.5u l=2200u b=0
XCA vrect gate cap_cmim w=40u l=40u
XCB gate vss cap_cmim w=40u l=40u

* SHUNT
* 36 mA at 1 V gate, ss_cold
XMS vrect gate vss vss sg13_hv_nmos w=2000u l=0.45u ng=100

* WIRE LOADS
XCW1 gate vss cparasitic c=20f
XCW2 tail vss cparasitic c=5f
XCW3 sense vss cparasitic c=5f
XCW4 load vss cparasitic c=5f
XCW5 ibias vss cparasitic c=5f
.ends limiter
