.INCLUDE tests/cases/mim_known_arrays.spice

.SUBCKT babrect a b vss
XM1 a b vss vss sg13_hv_nmos w=10u l=1u ng=1
Xbanks a vss banks
Xfilter a b vss filter
XCW1 a vss cparasitic c=10f
.Ends babrect
