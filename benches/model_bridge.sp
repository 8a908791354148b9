Bridge devices in DC, for the model's ON and OFF resistances and threshold

* Four copies of the bridge, each biased so that one device carries the current of one
* ammeter while every other device has no voltage across it or a return of its own. One sweep
* source drives all four (0 to 3.5 V).
Vsweep sweep 0 0

* NMOS ON: 50 mV drain, gate drive and vrect at the sweep
Vn_on_drain n_on_p 0 0.05
En_on_gate n_on_n 0 sweep 0 1
En_on_rect n_on_r 0 sweep 0 1
Xn_on n_on_p n_on_n n_on_r 0 rectifier

* PMOS ON: vrect at 3.5 V, 50 mV drop, source-gate voltage at the sweep
Vp_on_rect p_on_r 0 3.5
Vp_on_drain p_on_p 0 3.45
Bp_on_gate p_on_n 0 V=3.5-v(sweep)
Xp_on p_on_p p_on_n p_on_r 0 rectifier

* NMOS OFF: drain and vrect at the sweep, gate at vss
En_off_drive n_off_drive 0 sweep 0 1
Vn_off_drain n_off_drive n_off_p 0
En_off_rect n_off_r 0 sweep 0 1
Vn_off_gate n_off_n 0 0
Xn_off n_off_p n_off_n n_off_r 0 rectifier

* PMOS OFF: vrect and gate at the sweep, drain at vss
Ep_off_drive p_off_drive 0 sweep 0 1
Vp_off_rect p_off_drive p_off_r 0
Ep_off_gate p_off_n 0 sweep 0 1
Vp_off_drain p_off_p 0 0
Xp_off p_off_p p_off_n p_off_r 0 rectifier

.control
dc Vsweep 0 3.5 0.025
let i_n_on = -i(Vn_on_drain)
let i_p_on = -i(Vp_on_rect)
let i_n_off = i(Vn_off_drain)
let i_p_off = i(Vp_off_rect)
set wr_singlescale
set wr_vecnames
wrdata model_bridge.txt i_n_on i_p_on i_n_off i_p_off
.endc
.end
