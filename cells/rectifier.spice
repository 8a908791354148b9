.subckt rectifier coil_p coil_n vrect vss scale=1

* LOW SIDE PAIR
* 5 um fingers, flat efficiency region
XMn_p coil_p coil_n vss vss sg13_hv_nmos w={150u*scale} l=0.45u ng=30
XMn_n coil_n coil_p vss vss sg13_hv_nmos w={150u*scale} l=0.45u ng=30

* HIGH SIDE PAIR
* 1.6x NMOS width for mobility
XMp_p coil_p coil_n vrect vrect sg13_hv_pmos w={240u*scale} l=0.4u ng=48
XMp_n coil_n coil_p vrect vrect sg13_hv_pmos w={240u*scale} l=0.4u ng=48

.ends rectifier
