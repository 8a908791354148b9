.subckt babrect a vss
Xlarge a vss large
Xsmall a vss small
.ends babrect

.subckt large plus minus
XC1 plus minus cap_cmim w=60u l=60u
XC2 plus minus cap_cmim w=30u l=30u
.ends large

.subckt small plus minus
XC1 plus minus cap_cmim w=10u l=10u
XC2 plus minus cap_cmim w=20u l=20u
.ends small
