.include tests/cases/mim_absent.spice

.subckt babrect a vss
Xbank a vss bank
.ends babrect
