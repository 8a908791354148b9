bias start-up from slow and fast supply ramps

* SUPPLIES
* forced copy runs from a steady supply; the others ramp from zero
Vforced vforced 0 2.0
Vslow vslow_src 0 pwl(0 0 100u 2.0)
Vfast vfast_src 0 pwl(0 0 10n 2.0)
Rslow vslow_src vslow 10
Rfast vfast_src vfast 10

* BIAS COPIES
Xforced vforced lim_f err_f por_f ok_f 0 bias
Xslow vslow lim_s err_s por_s ok_s 0 bias
Xfast vfast lim_f2 err_f2 por_f2 ok_f2 0 bias

* CONSUMER DIODES
XLf1 lim_f lim_f vforced vforced sg13_hv_pmos w=4u l=2u ng=1
XLf2 err_f err_f meter_f meter_f sg13_hv_pmos w=4u l=2u ng=1
XLf3 por_f por_f vforced vforced sg13_hv_pmos w=4u l=2u ng=1
XLs1 lim_s lim_s vslow vslow sg13_hv_pmos w=4u l=2u ng=1
XLs2 err_s err_s meter_s meter_s sg13_hv_pmos w=4u l=2u ng=1
XLs3 por_s por_s vslow vslow sg13_hv_pmos w=4u l=2u ng=1
XLq1 lim_f2 lim_f2 vfast vfast sg13_hv_pmos w=4u l=2u ng=1
XLq2 err_f2 err_f2 meter_q meter_q sg13_hv_pmos w=4u l=2u ng=1
XLq3 por_f2 por_f2 vfast vfast sg13_hv_pmos w=4u l=2u ng=1

* AMMETERS ON THE ERRAMP SINK
Vmeter_f vforced meter_f 0
Vmeter_s vslow meter_s 0
Vmeter_q vfast meter_q 0
.nodeset v(xforced.nbias)=0.7

.control
op
let i_forced = i(Vmeter_f)
set forced = $&i_forced
let i_forced_ua = i_forced * 1e6
echo "i_forced_ua = $&i_forced_ua"
tran 20n 130u uic
meas tran i_slow avg i(Vmeter_s) from=125u to=130u
meas tran i_fast avg i(Vmeter_q) from=125u to=130u
let ratio_slow = i_slow / $forced
let ratio_fast = i_fast / $forced
let start_ratio = min(ratio_slow, ratio_fast)
echo "slow_ratio = $&ratio_slow"
echo "fast_ratio = $&ratio_fast"
echo "start_ratio = $&start_ratio"
.endc
.end
