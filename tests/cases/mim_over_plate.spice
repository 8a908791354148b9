.subckt babrect a vss
Xarray a vss array
.ends babrect

.subckt array plus minus
Xhalf_a plus minus half
Xhalf_b plus minus half
XCedge plus minus cap_cmim w=75u l=75u
.ends array

.subckt half plus minus
XC1 plus minus cap_cmim w=40u l=40u
XC2 plus minus cap_cmim w=76u l=76u
.ends half
