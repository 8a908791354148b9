.subckt babrect a vss
XC1 a vss cap_cmim w=abc l=20u
.ends babrect
