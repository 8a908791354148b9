.subckt babrect a vss
Xsmall a vss small
Xlarge a vss large
.ends babrect

.subckt small plus minus
XC1 plus minus cap_cmim w=20u l=20u
XC2 plus minus cap_cmim w=10u l=10u
.ends small

.subckt large plus minus
XC1 plus minus cap_cmim w=30u l=30u
XC2 plus minus cap_cmim w=60u l=60u
.ends large
