.subckt babrect_core a vss
XC1 a vss cap_cmim w=20u l=20u
.ends babrect_core
