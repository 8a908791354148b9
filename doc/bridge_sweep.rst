Rectifier bridge size
=====================

The rectifier is a cross-coupled bridge of sg13_hv devices at minimum length. Each input has an NMOS to vss and a PMOS to vrect, and every gate is driven by the other input. We settled on 150 um of NMOS (0.45 um long, 30 fingers) and 240 um of PMOS (0.4 um long, 48 fingers) per side. The cell takes a width scale (``scale``, default 1) so that the sweep below can run on the same netlist.

Method
------

The sweep runs the bridge_sweep testbench (``benches/bridge_sweep.sp``: the rect testbench's coil source, bridge, 0.5 nF reservoir and 1 kOhm load, with the bridge scale passed as ``bridge_scale``) through ``signoff sim --schematic`` at 2.5 V peak, since the drawn bridge has one width only. It is run as::

    python3 scripts/bridge_sweep.py --table build/bridge_sweep.rst

Every scale is simulated at tt, ss_cold and ff_hot into 1 kOhm, and once more at ss_cold with a 2.06 mA constant-current load in place of the resistor. Efficiency is power into the load over power into both bridge terminals, averaged over the last 20 carrier cycles of a 4 us run. A point holds when the 2.06 mA case keeps vrect at 1.75 V or more on average and 1.65 V or more at the ripple trough, which is what the regulator and the input stages need, and the efficiency is at least 60% at every corner. All figures below are schematic, from the sweep run before the bridge was drawn, when the rectifier cell still carried 50 fF of estimated wire load on each of its three nets; the drawn cell has lost those loads, and a new sweep would run without them. The testbench now carries the 60 pF reservoir array in place of 0.5 nF; the sweep has not been run again on it.

Results
-------

Scale 1 is 150 um of NMOS and 240 um of PMOS.

=====  =======  =======  ========  ==========  =============  ============  =============  ================  ==========
scale  NMOS um  PMOS um  tt eta %  tt vrect V  ss_cold eta %  ff_hot eta %  2.06 mA avg V  2.06 mA trough V  verdict
=====  =======  =======  ========  ==========  =============  ============  =============  ================  ==========
0.3    45       72       76.0      1.732       76.0           75.2          1.632          1.610             headroom
0.4    60       96       70.0      1.717       76.8           69.9          1.655          1.616             headroom
0.5    75       120      75.1      1.757       74.4           75.0          1.711          1.671             headroom
0.6    90       144      79.0      1.785       78.5           78.7          1.751          1.713             holds
0.7    105      168      81.4      1.806       81.2           80.9          1.780          1.744             holds
0.8    120      192      82.8      1.821       83.0           82.0          1.800          1.769             holds
1      150      240      83.2      1.841       84.3           81.9          1.827          1.800             holds
1.2    180      288      82.0      1.854       83.7           80.3          1.844          1.799             holds
1.6    240      384      77.9      1.866       80.4           75.7          1.861          1.783             holds
=====  =======  =======  ========  ==========  =============  ============  =============  ================  ==========

At scale 0.2 (30 um and 48 um) the 2.06 mA case had not settled after 4 us (vrect 1.29 V rising to 1.35 V over the window), so the efficiency script refused it. Into 1 kOhm that size gave 66.9% at tt and 1.56 V.

Choice
------

We chose scale 1. It is the efficiency peak at tt and ss_cold, it sits in the flat part of the curve between 0.8 and 1.2, and it leaves 77 mV of average and 150 mV of trough margin in the headroom case. Larger bridges lose efficiency again, because the gate and junction capacitance of the switches is charged every half cycle and the cross-coupled pairs conduct from vrect to vss while the inputs cross.

The plain bridge meets the 60% row with more than 20 points of margin at every corner, and it also meets the 75% stretch row at tt. The second attempt of the sizing plan (crossed gates biased below their inputs) was therefore not tried.

Failures met
------------

- The size from the analytical model's r'ON of 60 Ohm (60 um and 96 um) gave only 69.4% at tt, and the efficiency and vrect did not rise steadily with width below about 100 um of NMOS. The coil inductance rings with the terminal capacitance at each commutation and flips the cross-coupled pairs back for part of the cycle, so the reservoir discharges into the coil. Wider switches damp the ringing. The same sizes also moved by up to 140 mV of headroom when only the finger count and wire loads changed, which is a further reason to stay above scale 0.6.
- With ngspice's default integration (trapezoidal, reltol 1e-3) the 60 um bridge read 1.854 V and 76.4% at tt, against 1.712 V and 69.4% with ``method=gear reltol=1e-4``. The bench is only trusted with the options of the sign-off configuration. At scale 1, reltol 1e-5 and a 0.1 ns step agree with those options within 0.1%.

Coil tuning
-----------

The tuning capacitor stays at 138 pF, the series resonance of the 1 uH coil alone. Into 1 kOhm at tt the bridge input is about 650 Ohm with a capacitive part that makes the source current lead by about 29 degrees. That part cannot be tuned out with a series capacitor, so vrect has no maximum in ctune and keeps rising as ctune grows. At 138 pF the fundamental at the terminals is in phase with the source.

=========  ===========  =========  ==================
ctune pF   vrect V      eta %      terminal phase deg
=========  ===========  =========  ==================
110        1.815        83.2       1.4
124        1.829        83.3       0.5
138        1.841        83.2       -0.2
152        1.853        83.2       -0.8
200        1.887        83.0       -2.3
280        1.927        82.6       -3.7
=========  ===========  =========  ==================

A larger ctune must be avoided. The residual inductance then boosts the bridge input at light load, and at 4.0 V peak with no load it raised vrect at tt from 3.07 V to 3.43 V on average (3.67 V peak with 200 pF), which the limiter would have to absorb.

Source seen from vrect
----------------------

At 4.0 V peak the coil and bridge behave as a source of about 3.07 V behind 40 Ohm, measured with constant-current loads of 0 to 12 mA. The bridge cannot sink current, so with 1 mA pushed into vrect the node runs away and never settles.

==========  ================  ===================  ===============  =============
corner      open-circuit avg  open-circuit ripple  start-up peak    slope 0-12 mA
==========  ================  ===================  ===============  =============
tt          3.073 V           2.84 to 3.16 V       3.265 V          40.5 Ohm
ff_hot      3.069 V           2.81 to 3.17 V       3.287 V          39.6 Ohm
ss_cold     3.077 V           2.88 to 3.15 V       3.231 V          not run
==========  ================  ===================  ===============  =============

The steady open-circuit vrect stays below 3.2 V at 4.0 V peak, so the limiter only clamps during the overshoot after carrier on (the start-up peak, reached at about 1.1 us) and at the top of the ripple. The no-load input power at 4.0 V peak is 4.3 mW at tt, lost in charging the switch capacitance and in the cross-conduction at each commutation.
