Regulator from a DC-driven vrect, for the model's rail, dropout and quiescent draw
.include cells/capacitor_arrays.spice
.param iload=2m

* SUPPLY
* 2.5 V from 1 us, the load at 30 us, then a fall of 25 mV/us from 40 us to 1.3 V
Vsupply vrect 0 pwl(0 0 1u 2.5 40u 2.5 88u 1.3)
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* REGULATOR AND ITS NEIGHBOURS
Xbias vrect ib_lim ib_err ib_por bias_ok 0 bias
Xerramp vrect fb vref_soft gate pull hold ib_err 0 erramp
Xregulator vrect vref vout gate fb vref_soft pull hold bias_ok 0 regulator
Xpor vrect vout vref ib_por rst_n 0 por
Xoutput_cap vout 0 output_cap
Xreset_load rst_bar rst_n vout 0 sg13g2_inv_1
XDlimiter ib_lim ib_lim vrect vrect sg13_hv_pmos w=4u l=2u ng=1

* LOAD
* constant current above 0.6 V, resistive below, as in the front-end benches
Bload vout 0 I={iload}*(time > 30u ? 1 : 0)*min(1, max(0, v(vout))/0.6)

.control
tran 20n 88u 0 20n
let i_supply = -i(Vsupply)
meas tran v_rail avg v(vout) from=25u to=30u
meas tran i_quiescent avg i_supply from=25u to=30u
meas tran v_loaded avg v(vout) from=36u to=40u
set wr_singlescale
set wr_vecnames
wrdata model_regulator.txt v(vrect) v(vout)
.endc
.end
