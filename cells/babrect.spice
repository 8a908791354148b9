.include cells/capacitor_arrays.spice

.subckt babrect coil_p coil_n vref vrect vout rst_n vss

* POWER PATH
Xrectifier coil_p coil_n vrect vss rectifier
Xreservoir vrect vss reservoir
Xlimiter coil_p coil_n vrect vref ib_lim vss limiter
Xregulator vrect vref vout gate fb vref_soft pull hold bias_ok vss regulator
Xoutput_cap vout vss output_cap

* CONTROL
Xbias vrect ib_lim ib_err ib_por bias_ok vss bias
Xerramp vrect fb vref_soft gate pull hold ib_err vss erramp
Xpor vrect vout vref ib_por rst_n vss por

* WIRE LOADS
XCW1 vrect vss cparasitic c=200f
XCW2 vout vss cparasitic c=200f
XCW3 vref vss cparasitic c=20f
XCW4 ib_lim vss cparasitic c=10f
XCW5 ib_err vss cparasitic c=10f
XCW6 ib_por vss cparasitic c=10f
XCW7 bias_ok vss cparasitic c=10f
.ends babrect
