.subckt banks plus minus
Xbank_a plus minus bank
Xbank_b plus minus bank
.ends banks

* two plates of 50 x 40 um and a pair below
.subckt bank plus minus
XC1 plus minus cap_cmim w=50u l=40u
XC2 plus minus cap_cmim
+ w=50u
+ l=40u
Xpair plus minus pair
.ends bank

.subckt pair plus minus
XC1 plus minus cap_cmim w=10u l=20u m=2 ; two plates of 10 x 20 um
XR1 plus minus minus rppd w=0.5u l=10u b=0
.ends pair

.subckt filter in out vss
XC1 in out cap_cmim w=0.03m l=30e-6
XC2 out vss cap_cmim w = 12.5u l=8u $ 100 um2
.ends
