regulator loop gain at both ends of the rectified range
.include cells/capacitor_arrays.spice

* BOTH ENDS OF VRECT
.param vrect_low=1.70 vrect_high=3.3

Vlow vrect_l 0 {vrect_low}
Vhigh vrect_h 0 {vrect_high}
Vref vref_src 0 {vref}
Rref_l vref_src vref_l 10k
Rref_h vref_src vref_h 10k

* LOW END
Xbias_l vrect_l ib_lim_l ib_err_l ib_por_l ok_l 0 bias
Xerr_l vrect_l inp_l soft_l gate_l pull_l ib_err_l 0 erramp
Xreg_l vrect_l vref_l vout_l gate_l fb_l soft_l pull_l ok_l 0 regulator
Xpor_l vrect_l vout_l vref_l ib_por_l rst_l 0 por
Xcap_l vout_l 0 output_cap
Xinv_l inv_l rst_l vout_l 0 sg13g2_inv_1
XDlim_l ib_lim_l ib_lim_l vrect_l vrect_l sg13_hv_pmos w=4u l=2u ng=1
Iload_l vout_l 0 {iload}
Vinj_l inp_l fb_l dc 0 ac 0
Iinj_l 0 fb_l dc 0 ac 0

* HIGH END
Xbias_h vrect_h ib_lim_h ib_err_h ib_por_h ok_h 0 bias
Xerr_h vrect_h inp_h soft_h gate_h pull_h ib_err_h 0 erramp
Xreg_h vrect_h vref_h vout_h gate_h fb_h soft_h pull_h ok_h 0 regulator
Xpor_h vrect_h vout_h vref_h ib_por_h rst_h 0 por
Xcap_h vout_h 0 output_cap
Xinv_h inv_h rst_h vout_h 0 sg13g2_inv_1
XDlim_h ib_lim_h ib_lim_h vrect_h vrect_h sg13_hv_pmos w=4u l=2u ng=1
Iload_h vout_h 0 {iload}
Vinj_h inp_h fb_h dc 0 ac 0
Iinj_h 0 fb_h dc 0 ac 0

.control
op
echo "vout_low_v = $&v(vout_l)"
echo "vout_high_v = $&v(vout_h)"

* voltage injection
alter Vinj_l ac = 1
alter Vinj_h ac = 1
ac dec 40 10 1G
let tv_l = -v(fb_l)/v(inp_l)
let tv_h = -v(fb_h)/v(inp_h)

* current injection
alter Vinj_l ac = 0
alter Vinj_h ac = 0
alter Iinj_l ac = 1
alter Iinj_h ac = 1
ac dec 40 10 1G
let ix_l = -i(Vinj_l)
let ix_h = -i(Vinj_h)
let ti_l = (1 - ix_l)/ix_l
let ti_h = (1 - ix_h)/ix_h
let tvl = ac1.tv_l
let tvh = ac1.tv_h
let t_low = (tvl*ti_l - 1)/(tvl + ti_l + 2)
let t_high = (tvh*ti_h - 1)/(tvh + ti_h + 2)
wrdata loop_low.txt real(t_low) imag(t_low)
wrdata loop_high.txt real(t_high) imag(t_high)
.endc
.end
