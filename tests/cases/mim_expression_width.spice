.subckt babrect a vss
Xbank a vss bank
.ends babrect

.subckt bank plus minus scale=1
XC1 plus minus cap_cmim w={20u*scale} l=20u
.ends bank
