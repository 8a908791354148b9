regulator loop gain at both ends of the rectified range
.include cells/capacitor_arrays.spice

* SOURCES
Vsupply vrect 0 1.70
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* REGULATOR AND ITS NEIGHBOURS
Xbias vrect ib_lim ib_err ib_por bias_ok 0 bias
Xerramp vrect fb vref_soft amp_out pull hold ib_err 0 erramp
Xregulator vrect vref vout gate fb vref_soft pull hold bias_ok 0 regulator
Xpor vrect vout vref ib_por rst_n 0 por
Xoutput_cap vout 0 output_cap
Xreset_load rst_bar rst_n vout 0 sg13g2_inv_1
XDlimiter ib_lim ib_lim vrect vrect sg13_hv_pmos w=4u l=2u ng=1
* constant current above 0.6 V, resistive below, as in the front-end benches
Bload vout 0 I={iload}*min(1, max(0, v(vout))/0.6)

* LOOP BREAK AT THE PASS GATE
* fb reaches the amplifier through both inputs (directly and through the soft-start tracking
* diode), so the pass gate is the one point that every loop passes.
Vinject gate amp_out dc 0 ac 0
Iinject 0 amp_out dc 0 ac 0

.control
* The operating point does not always converge by iteration, gmin or source stepping
* (bias start-up, ready delay and soft start are all in the loop), so each one comes from a
* 60 us transient from power-up, long enough for the soft start and the integrator to settle.
optran 1 1 1 20n 60u 0

foreach level 1.70 3.3
  alter Vsupply dc = $level
  set end = high
  if $level < 2
    set end = low
  end
  op
  let vout_at_level = v(vout)
  echo "vout_v = $&vout_at_level"

  * an operating point off the regulated rail gives no margin
  if abs(vout_at_level - 1.2) > 0.024
    echo "Error: operating point with vout = $&vout_at_level V, not regulated"
    quit 1
  end

  * voltage injection
  alter Vinject ac = 1
  alter Iinject ac = 0
  ac dec 40 10 1G
  let voltage_gain = -v(amp_out)/v(gate)
  set voltage_plot = $curplot

  * current injection
  alter Vinject ac = 0
  alter Iinject ac = 1
  ac dec 40 10 1G
  let current_forward = -i(Vinject)
  let current_gain = (1 - current_forward)/current_forward
  let tv = {$voltage_plot}.voltage_gain
  let loop_gain = (tv*current_gain - 1)/(tv + current_gain + 2)
  wrdata loop_{$end}.txt real(loop_gain) imag(loop_gain)
end
.endc
.end
