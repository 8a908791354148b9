.subckt babrect a vss
XC1 a vss cap_cmim w=20u l=20u
Xtrim a vss trim_bank
.ends babrect
