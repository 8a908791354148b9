Design notes
============

These notes keep each design failure met while the design was built, with its cause and the fix
we took. Figures are from the schematic with estimated wire loads, from ``signoff sim`` runs of the
testbench named (frontend, step, line, amplitude, rect, clamp, ldo_loop, limiter_loop) at the
corner named, or from the block-level ngspice decks where a note says so, each made on the circuit
of that moment. Figures marked extracted come from the folded extraction of the drawn core
(``make extracted``). The final figures are in the README's results table, from the CI run, and
in the crossings record.

Rectifier
---------

- The size from the analytical model's r'ON of 60 Ohm (60 um NMOS, 96 um PMOS) gave only 69.4%
  at tt. The coil inductance rings with the terminal capacitance at each commutation and flips the
  crossed pairs back for part of the cycle, so the reservoir discharges into the coil. Wider
  switches damp the ringing. We chose 150 um and 240 um, the efficiency peak of the size sweep.
- With ngspice's default integration (trapezoidal, reltol 1e-3) the 60 um bridge read 1.854 V and
  76.4%, against 1.712 V and 69.4% with gear and reltol 1e-4. Every testbench runs with the sign-off
  options (gear, reltol 1e-4). A front-end run with reltol 1e-3 also stopped with a time step too
  small at 5.8 us, so the tighter setting stays.

Limiter
-------

- An OTA alone cannot clamp the start-up. vrect rises at about 8 V/us, and a 1 uA stage cannot
  move a pF-scale shunt gate that fast. The first cut added a passive path (shunt gate at vrect/3).
- That passive path made the shunt conduct at 2.5 V peak while vrect was only 1.8 to 2.3 V, and at
  4.0 V it held vrect near 2.4 V while the slow OTA released the 2000 um shunt. The slow vrect ramp
  then lifted the rail to 1.224 V and released the reset early. The second cut has its own bias, a
  160 um shunt, a hold on the gate until its bias runs, and a 1 pF Miller capacitor.
- One divider shared by sense and gate let the OTA pull its own sense tap down, which is positive
  feedback. Sense and gate have separate dividers.
- Loop gain by double injection at vrect reads zero, because the limiter is a one-port there. The
  testbench injects in series with the limiter's supply, which gives source impedance times limiter
  admittance exactly.
- Without compensation the OTA crossed over near 9 to 10 MHz, above the 4.5 MHz resonance of the
  envelope inductance with the reservoir, with a negative phase margin. The 1 pF capacitor from vrect
  to the gate fixes it. That capacitor coupled most of the start-up ramp onto the gate, so 2.4 pF
  from gate to vss and the gate hold were added.
- Mirrors at L = 1 um moved the clamp about 100 mV low through channel-length modulation. They are
  2 um long.
- The second cut still let the start-up overshoot through (3.26 V at tt, 3.40 V at ff_hot in the
  whole front end), because the peak is carrier ripple on an average only 20 mV above the set point,
  and the gate cannot reach threshold in the 70 ns the peak lasts. Idling the gate just below
  threshold failed the 1 uA leakage aim at 2.9 V. The third cut adds a 4.5 pF feedforward capacitor
  from vrect that is switched onto the gate once the limiter's own bias runs, and a 480 um shunt.
  A larger always-on Miller capacitor instead conducted milliamps during the start-up ramp.
- During a 1 us gap the bridge discharges the reservoir from 3.07 V to about 1.57 V within 0.6 us,
  so each return of the carrier is a second start-up with a 20 ns edge. The third cut clamps that
  return at 3.16 to 3.33 V in the limiter testbench, still 33 mV over the limit at ss_cold.
- At ff, -20 C, 4.0 V and no load the front end reached 3.344 V at the first clamp after carrier
  on, about 1.05 us in. The 4.5 pF feedforward was switched by alive, which is not up that early.
  The feedforward is now 9 pF, its switch gate is on vrect, so it joins the Miller capacitor once
  vrect passes one threshold, and the sense tap is lower (4 of 18 units of 232 um, 2.70 V at the
  pair). The first peak at 4.0 V and no load is 3.088 V at tt, -20 C, and at most 3.106 V at the
  three corners (frontend testbench, the rows vrect_max and vrect_max_cold).
- The larger feedforward coupled the start-up ramp onto the gate before the hold was released, and
  the shunt drew milliamps during the ramp. The gate hold is 40 um and the plate reset 20 um
  (were 10 and 4 um).
- At sf, 85 C, 4.0 V behind 36 Ohm the limiter margin was 39.6 degrees. The feedforward switch,
  driven from alive, was barely on at a high shunt gate, and its resistance, which follows the NMOS
  threshold, sat in series with the capacitor near the loop crossover. Driven from vrect it is
  fully on, and the margin is about 89 degrees at every corner and mismatch sample
  (limiter_loop testbench).
- The clamp level had a sigma of 22 mV under mismatch at tt (30 samples of limiter_loop). The OTA's
  loads and mirrors were 1 um by 2 um, so their threshold mismatch moved the mirror ratios. They are
  now 8 um long (4 um for the PMOS mirror) and wider, the input pair is 40 um a side, and the sigma
  is 9.5 mV over 20 samples.
- After a 1 us carrier gap at 4.0 V the limiter testbench reached 3.333 V at ss_cold. With the
  switch on vrect, the 9 pF feedforward stays on the gate through the gap, so the return of the
  carrier is clamped like the first peak: 3.076 V at tt and at most 3.106 V at the three corners
  (frontend testbench, row vrect_after_gap).
- On the coil amplitude step the limiter's gate-hold node stays at 0.26 V or less (ss_cold, 2 mA)
  and 0.15 V or less (ff_hot), under the hold switch's threshold. A falling vrect kicks the hold
  node down, and a rising one kicks alive up with it, so neither direction asserts the hold
  (amplitude testbench, extracted rectifier and limiter). The cell is unchanged.

Reservoir of 60 pF and the limiter on the coil terminals
--------------------------------------------------------

The reservoir went from 0.5 nF to 8 plates of 70 x 70 um (39,200 um2, 58.9 pF), and the limiter's
shunt moved from vrect to a pair of sg13_hv_nmos from each coil terminal to vss. Figures below are
from ``signoff sim`` runs at commits 9f5973d to 5ac5665, on the schematic unless marked extracted.

- With 60 pF, vrect carries 0.85 to 1.0 V peak to peak of ripple at the carrier's second harmonic
  at every load, 0.90 V even with no load (rect testbench, tt, 2.5 V, open). The bridge's switches
  conduct both ways, so the coil current flows into the reservoir and back out every half cycle,
  and the ripple drives third-harmonic current through the coil. Moving the shunt does not change
  this. At tt, 4.0 V, no load the ripple was 0.85 V with the shunt on vrect and 0.98 V with the
  pair on the terminals (frontend testbench), since the bridge's PMOS ties the conducting terminal
  to vrect and the shunt then draws a nearly constant current in its half cycle. The pair stays
  on the terminals, so the clamp's mean current no longer runs through vrect's wiring.
- The ripple cost efficiency. The rect testbench at tt, 2.5 V, 1 kOhm gave 74.6% against 83.2%
  with 0.5 nF, and 71.1% at ff_hot. The series capacitor was swept from 126 to 400 pF at tt: the
  fundamental of the coil current is within 1 degree of the source at every value (zero near
  127 pF), and the efficiency rises slowly with the capacitor (74.3% at 126 pF, 74.6% at 138 pF,
  78.3% at 400 pF) because the bridge presents about 800 Ohm at 1 kOhm. We kept 138 pF, which is
  resonance with the loaded bridge and its new drain capacitance within 0.4 degree, rather than
  detune the coil, which lies outside the IP.
- The ripple trough at 2.5 V, 2 mA is 1.29 to 1.39 V (tt and ss_cold, frontend testbench), under
  the 1.55 V that was expected, and the rail rippled 14 mV peak to peak at tt. The pass gate
  followed only about half of the ripple, because its capacitance to vout and to the sink's drain
  is close to its capacitance to vrect, so the pass current swung with vrect. The row
  startup_monotonic read 14.1 mV at tt and 10.8 mV at ss_cold (limit 10 mV).

  - A 1000 um pass device in place of 600 um raised the gate's gain into the ripple and gave
    12.0 mV at ss_cold.
  - 2 pF of cap_cmim from vrect to the pass gate halved the rail ripple (5.8 mV at ss_cold), but it
    lowered the amplifier's second pole, and the loop margin at 2 mA fell to 30.4 degrees at
    ss_cold (ldo_loop testbench). 1 pF gave 9.8 mV at tt and 38.8 degrees.
  - 2 pF with the nulling resistor cut from 85 to 60 um of rppd (proportional gain from about 8
    to about 6) gave 9.0 mV at tt and 6.1 mV at ss_cold, a loop margin of at least 47.2 degrees
    (ff_hot, no load), an undershoot of 142 mV at ss_cold and 145 mV at ss, 85 C (was 83 to 87 mV),
    and a release peak of 1.310 V at ff_hot. The nulling resistor stays at 60 um. The thin
    undershoot margin failed at -20 C, and the pass device and its tracking capacitor changed
    again (Error amplifier and regulator, below).
- The first limiter on the terminals stopped ngspice at 0.91 us with a time step too small at the
  coil node (frontend, tt, 2.5 V, no load), where the shunt drains swing below vss. The frontend and
  amplitude testbenches then limited the step to 0.25 ns, as the step testbench did. That ceiling
  was lifted later (Testbenches, below).
- The shunt pair carries more than the old shunt, because it sits ahead of the high-side PMOS and
  only the coil's resistance and the low side limit the current. Ammeters on the limiter's coil pins
  in the clamp testbench at 4.0 V (extracted, e04bd19) gave 44.5 mA peak in one device at the first
  clamp (ss_cold), 36.6 mA at the later peaks and a mean of 5.6 mA. The drawn buses are sized for
  the 44.5 mA.
- The limiter loop testbench models the terminal node. 15 Ohm of each Thevenin resistance (the
  PMOS's share of r'ON, scaled by pi^2/8) sits between the terminal node, where the shunt pair
  draws, and vrect, where the limiter senses. With the loop broken in the limiter's vrect pin, the
  loop gain is still exact. The feedforward makes the shunt a damping resistor up to its crossover
  near 130 to 180 MHz, far above the carrier, and the margin is 66.6 to 76.4 degrees on the
  schematic. Crossovers that high are outside what an envelope model describes, so the start-up
  and gap runs, whose vrect_wobble row looks for a sustained envelope oscillation, stay the
  stronger evidence.

Error amplifier and regulator
-----------------------------

- The first input pair (20 um by 2 um, body on vrect) ran at a source-gate voltage of 1.28 V at
  5 uA. The thick-oxide PMOS was in strong inversion with body effect, so gm1 was about 20 uS and
  the proportional gain gm1 Rz only 2. The pair is now 100 um by 1 um with its body on the tail, and
  the first stage runs at 14 uA.
- The crossover at 2 mA is 6.4 to 8 MHz, short of the 12 MHz that the plan aimed at, because the
  pass device gives about 7 mS at 600 um and its gate capacitance limits the second stage. The phase
  margin is 75 degrees or more there, and the undershoot meets its row at typical.
- At carrier on (3.0 V peak) the rail reached 1.87 V. Bias-good rose while the soft-start capacitor
  still held the reference, which it had charged from vref before the carrier, and the 2 um hold
  device could not charge the 36 pF Miller capacitor at the vrect slew. A delayed ready signal now
  gates the hold, the soft-start discharge and the first-stage hold, and the pass-gate hold is 20 um.
- The first-stage clamp in both directions kept out1 within a threshold below the mirror node. After
  an overshoot at 4.0 V the second stage could then not turn off, and the rail went to 2.5 V. Only
  the upward clamp is kept.
- With the soft-start reference near 0 V the input pair sat in triode above the mirror's 0.75 V
  gate voltage, which gave about 70 mV of offset and a pass gate pulled low at release. The mirror
  is in weak inversion (50 um by 1 um), which keeps the pair working down to 0 V.
- Released from its hold with the reference at its pedestal and fb near 0 V, the loop kicked the
  rail to 2.0 V at ff_hot and 4.0 V. The large error saturates the first stage, the second stage's
  14 uA load can only lift the pass gate at about 0.4 V/us against the Miller capacitor, and the pass
  gate does not follow the 0.35 V carrier ripple on vrect. The overshoot comparator now also lifts
  the pass gate and resets out1, the ready delay is 1 us so vrect has settled before the release, and
  the peak is 1.22 V.
- After a 1 us carrier gap with the bias still running, the integrator wound up and the rail came
  back to 1.35 V at ff_hot (2.5 V, 2 mA). A diode-connected lv NMOS keeps the soft-start reference
  within a threshold of fb, so the loop comes back on a fresh ramp and the rail stays near 1.20 V.
- A load release from 2 mA to zero peaked at 1.343 V at typical, because the integrator is slow and
  the proportional path needs about the same error as the step. An overshoot comparator (2:1 pair,
  about 25 mV on fb) now drives a rail pull-down of about 2 mA, and the peak is 1.298 V.
- Fed from a DC source ramping from 1.7 to 3.3 V in 10 us at 2 mA (tt), the rail rose to 1.28 V
  and then cycled at about 10 MHz between 1.22 and 1.32 V for the whole ramp, and it sat at 1.09 V
  on the way down (line testbench, 9.9%). The pass gate must follow vrect, but out1 was referred to
  vss, so the first stage had to carry every volt of vrect across the 36 pF Miller capacitor. That
  takes an error at fb of about the slew rate over the zero frequency times gm1 Rz (30 mV at
  0.16 V/us), and a 0.3 V step in 10 ns moved the rail by 90 mV. Whenever the rail rose, the
  overshoot comparator reset the integrator and lifted the gate, and the loop restarted from the
  pass device off. The soft start at 4.0 V (ff, -20 C) showed the same six pull pulses.
- The first stage is now a mirror OTA. Each side of the pair has its own NMOS diode, the fb side
  reaches out1 through a PMOS mirror on vrect and the reference side through an NMOS mirror, and
  the second stage is a PMOS common source from vrect. out1 and the pass gate are then both
  referred to vrect, and the Miller capacitor sees no change when vrect moves. The tail, Rz and Cc
  are unchanged. The line deviation is 0.6% at 2 mA, and the rail rises from carrier on without a
  dip (0.3 mV at ff, -20 C, 4.0 V, no load), so the first-stage clamp was dropped.
- The second stage's load is a 2:1 copy of the fb side's diode, so a falling rail pulls the pass
  gate down with up to 28 uA. This proportional path bypasses the Miller capacitor and raised the
  crossover at 2 mA from 7.9 to 10.3 MHz (tt, vrect 3.3 V), with the phase margin down from 75.6 to
  56.4 degrees. The undershoot at ss, 85 C, 2.5 V fell from 153 to 83 mV.
- With the mirror OTA the quiescent current rose from 55.7 to 72.8 uA at tt, 2.5 V, no load
  (limit 80 uA; the CI run named in the README). The two mirror branches (7 uA each) and the 2:1
  sink (14 uA against the old load's 14 uA) account for about 14 uA of the rise by hand.
- The overshoot comparator now only drives the rail pull-down. Its integrator reset and gate lift
  were removed, because the PMOS second stage lifts the gate at full strength.
- With the mirror OTA the rail came up about 0.6 us later, and at ss_cold (2.5 V, 0.2 mA) rst_n
  was released only after the step at 14 us, so the step testbench read 1.18 V before the step
  and rst_n low after it. The soft start's time constant is now 0.9 us (was 1.3 us). The rail is
  at 1.195 V before the step there and rst_n stays at 1.13 V or more, and at ff, -20 C, 4.0 V, no
  load the rail still rises without a dip (0.7 mV) and peaks at 1.202 V.
- A step of the coil amplitude from 2.5 to 4.0 V on the settled front end at 2 mA pulled the rail
  down to 0.39 V at tt, 0.43 V at ss_cold and 0.40 V at ff_hot, and rst_n was asserted for 4 to 9.5
  us (amplitude testbench, extracted rectifier and limiter). At 1 mA and tt the rail fell to 0.83 V,
  and at no load it moved by 0.5 to 0.8%. vrect rose by about 0.7 V within 50 ns, while ready, an RC
  copy of bias_ok referred to vss, followed it with a time constant of about 1 us. The pass-gate
  hold, a PMOS from vrect with its gate on ready, then saw 1.1 V from source to gate and pulled the
  pass gate up to vrect. The tracking diode pulled the soft-start reference down with fb, so the
  rail came back on a fresh ramp. The line testbench steps vrect by only 0.3 V, which stays under
  the hold's threshold.
- The delay node is now set to vrect while bias_ok is low and runs down through the resistor once
  bias_ok rises. In the ready state it rests at vss, and two inverters on vrect drive ready (at
  vrect) and bias_bad (at vss), so no node of the delay has to follow vrect. The soft-start
  discharge and the first-stage hold take bias_bad and gain the same immunity. Over both steps at
  ss_cold and ff_hot, ready stays within 12 mV of vrect and bias_bad within 1 mV of vss. On the
  amplitude step the rail now stays within 1.190 to 1.218 V at every corner and load until the
  amplitude steps back. The hold and bias_bad now release together, 1.1 us after bias_ok at tt (0.6
  us at ff_hot, 1.7 us at ss_cold). Before, bias_bad released after 0.9 us at tt and the hold later.
  From carrier on at 2.5 V and 2 mA the rail is within 2% after 7.7 us at tt and 10.9 us at ss_cold
  (7.6 and 10.5 us before), rst_n is released after 9.7 and 13.6 us (9.7 and 13.2 us), and the reset
  delay from the rail's 1.13 V is 3.9 and 5.0 us (frontend testbench, extracted rectifier and
  limiter).
- The step back from 4.0 to 2.5 V at 2 mA still moves the rail by 4.3% (ff_hot), 5.1% (tt) and 5.9%
  (ss_cold), over the 3% of the amplitude_rail row; at no load the worst is 0.57%. The unchanged
  design gave the same minimum on the step back (1.129 to 1.151 V). No hold is involved. For about
  80 ns after the step the bridge does not conduct, and the 60 pF reservoir falls to troughs of 1.27
  to 1.32 V. The pass device loses the current that the ripple peaks gave it, and the rail is back
  within 2% after 0.4 to 0.6 us and within 1% after 1.7 to 1.9 us. The soft-start reference dips by
  12 mV at ss_cold as well, coupled through the input pair's gate capacitance as fb falls. This row
  stays open.
- With the 60 pF reservoir the rail's rise from carrier on at 2.5 V and 2 mA falls by 12.9 mV at tt
  and 10.7 mV at ss_cold below its running peak before the release of rst_n, over the 10 mV of the
  startup_monotonic row. The design before the ready change gave 13.0 and 10.8 mV in the same runs
  (frontend testbench, extracted rectifier and limiter). These runs were made without the pass
  gate's tracking capacitor. With it (section on the 60 pF reservoir) the row reads 8.6 mV at tt,
  5.8 mV at ss_cold and 11.6 mV at ff_hot (2.5 V, 2 mA, ``signoff run signoff/babrect.toml`` on a
  clone of commit bc74709, extracted rectifier and limiter). The fall at ff_hot is the carrier
  ripple on the rail, not a fall of its rise, and the row stays open there.
- At tt, -20 C and typical passives (the crossing tt_cold), 2.5 V, the 0.2 to 2 mA step undershot
  151.4 mV, over the 150 mV limit (142.3 mV at tt, 85 C; 150.4 mV at ff_cold and 161.8 mV at
  fs_cold). Within about 0.15 us of the step the troughs of vrect on the 60 pF reservoir fall from
  1.51 V to 1.18 V, below the rail plus what the 600 um pass device needs to carry 2 mA, so the pass
  current collapsed at every trough and the rail followed until the loop caught up. With the 600 um
  device the dip was deeper at -20 C than at 85 C at each process corner (these runs, and the CI run
  and crossings record at a477dac). The pass device is now 800 um, which carries 2 mA with less
  drain-source voltage at the trough, and the tracking capacitor is 1.3 pF (was 2 pF), so the gate's
  capacitance and the 2 mA loop margin stay about where they were. The step now undershoots 128.0 mV
  at tt_cold. Attempts, each a single run of the step testbench at tt_cold unless named otherwise
  (schematic regulator, extracted rectifier and limiter, on commit 59782c0 with the sizes changed in
  the regulator and error amplifier netlists):

  - 750, 900 and 1200 um with 2 pF gave 135.5, 123.7 and 108.0 mV, but the 2 mA loop margin at
    ss_cold and vrect 3.3 V fell from 47.5 to 43.0 degrees at 750 um and 39.3 degrees at 900 um
    (ldo_loop testbench), and at 900 um amplitude_rail rose from 5.58 to 6.16% at ss_cold, more
    than a tenth.
  - 900 um with 1 pF gave 118.3 mV and a margin of 46.2 degrees, but startup_monotonic rose from
    11.60 to 12.81 mV at ff_hot, 2.5 V and 2 mA, more than a tenth.
  - With 900 um and 2 pF, a nulling resistor of 50 um (was 60 um) or a Cff of 18 by 18 um (was 22
    by 22 um) gave the 2 mA margin back only to 46.8 and 43.3 degrees and took the no-load margin
    at ff_hot to 40.9 and 45.6 degrees; a 2.4:1 sink in the second stage gave 40.2 degrees at 2 mA.
    A 3 pF tracking capacitor with 600 um gave 153.9 mV.
  - 800 um with 1.3 pF: 128.0 mV, a 2 mA margin of 46.5 degrees at ss_cold, startup_monotonic
    12.24 mV at ff_hot (+5.5%) and amplitude_rail 5.94% at ss_cold (+6.5%). This is the circuit
    now. ``make crossings`` on it gives 137.7 mV or less at every crossing with a figure (fs_cold
    the highest), and every other row holds where it held before (crossings record).

Bias
----

- Bias-good from an inverter on the start-up sense node was high during a fast vrect ramp, because
  the weak pull-up's own channel capacitance held the sense node low. Bias-good now comes from a
  copy of the core current, and a kick capacitor lifts the sense node on a fast ramp.
- With a 1.6 MOhm rhigh pull-down on the bias-good sense node, ngspice's operating point did not
  converge at ss_cold near 1.7 V, and the fallback transient left the rail at 1.17 V. The pull-down
  is an NMOS driven by the start-up sense node. A 1 TOhm shunt on every node (rshunt, 1 pA at 1 V)
  is set for every testbench as a convergence aid.
- On the coil amplitude step, the kick capacitor lifts the start-up sense node to at most 0.60 V at
  ss_cold and 0.39 V at ff_hot, which stays under the bias-good pull-down's threshold at each
  corner, and ok_bar stays at vss. bias_ok is a CMOS output on vrect and follows it, so the block is
  unchanged (amplitude testbench, no load and 2 mA, extracted rectifier and limiter).

- With the tracking diode in place, a loop break at fb left a second, positive loop through the
  amplifier's other input unbroken, so the measured loop gain was negative at low frequency and
  the operating point did not converge. The loop testbench now breaks the loop at the pass gate,
  which every loop passes, and takes each operating point from a 60 us transient from power-up
  (ngspice's optran), because iteration, gmin and source stepping do not converge at every corner.
  The rail at those operating points is 1.199 to 1.200 V, as in the front-end runs.

Power-on reset
--------------

- With the replica the same size as the comparator pair, the undervoltage path asserted only at
  1.15 to 1.35 V, which would miss a carrier gap at ff_hot. A narrower replica puts it at 1.43 to
  1.54 V.
- A delay charged from the bias mirror spread from 2.4 to 5.7 us over the corners, because the bias
  current runs from 1.6 to 2.8 uA. The delay is an RC from vout (2.7 to 4.8 us).
- At a nominal falling trip of 0.97 V, ten mismatch samples reached 0.982 V. A larger pair and a
  0.956 V nominal keep the worst of ten at 0.960 V.
- With the 60 pF reservoir the ripple troughs of vrect at 2.5 V and 2 mA are 1.36 to 1.38 V, below
  the undervoltage trip. vrect_ok had only its wiring and gate capacitance, so it followed each
  trough. After the coil amplitude stepped back from 4.0 to 2.5 V at ss_cold and 2 mA, vrect_ok
  stayed at 0.53 to 0.62 V for about 0.2 us, the reset hold node rose to 1.08 V and rst_n was
  asserted for 4.6 us, while the rail stayed above 1.12 V (amplitude testbench with the new ready
  delay, extracted rectifier and limiter). A 0.2 pF capacitor on vrect_ok gives it a time constant
  of about 0.35 us at nominal values, so it follows the mean of vrect. The same testbench and corner
  now hold vrect_ok at 0.88 V or more and rst_n released, and the release of rst_n is unchanged
  (14.1 us into the run).
- A 1 us carrier gap at 16 us, 2.5 V and 2 mA drains vrect to about 0.5 V with the 60 pF reservoir.
  The bias stops, and the front end starts again as from carrier on, so rst_n is released after the
  end of the 25 us record and the carrier_gap_delay row gets no figure. The frontend testbench shows
  this at tt and ss_cold with the new ready delay, and at tt with the old one. rst_n stays low
  through the gap (at most 0.16 V). The restart is what a 60 pF reservoir
  allows at 2 mA, so runs with a gap now go on to 36 us, long enough for the second release at
  ss_cold.

Testbenches
-----------

- An ideal 2 mA current sink present from the start pulled vrect below ground at the operating
  point. The loads are constant-current above 0.6 V and resistive below.
- On the extracted core at ff, -20 C (2.5 V), the step testbench stopped at 2.42 us with a time
  step too small at the coil node, in ``make crossings``. It is a numerical failure of the
  integration with at most 0.5 ns steps: with 0.4 or 0.25 ns steps, or with 1 pF pads in place of
  the source model's 0.2 pF, the run finishes and the undershoot is 67.31 to 67.36 mV. The step
  testbench then took at most 0.25 ns steps, as the rect testbench does, which cost it about half
  again in run time. Later, with a 2 ns ceiling, the same crossing point finished (undershoot
  148.75 mV, one ``signoff sim`` run of the crossings configuration outside CI, schematic leaves with the
  extracted rectifier and limiter, on a deck with a 2 ns ceiling before commit 8a6a6ac); the step
  testbench keeps 0.25 ns for the tank's sake (below), and at 0.25 ns the same point gave 150.44 mV
  (crossings record).
- The coil source took an amplitude step at fixed times (amp2 from tup, back to amp from tdown, 20 ns
  edges). It now takes its amplitude from a node (coil_tank), and the amplitude testbench steps that
  node from the run timer: to 4.0 V 2 us after the release of rst_n and back 4.5 us later, with the
  run ending 4.5 us after that. One microsecond after each step the mean of vrect was within 50 mV
  of its final level.
- A front-end run took 2 min 15 s of CPU at tt, over the 2-minute aim. About 70 poly resistors in
  series chains were merged into single devices, and the quiescent-current copy of the front end is
  only placed at the quiescent point.
- CI at commit fd3fb57 used 20,900 CPU seconds, about 175 minutes on two cores. The frontend
  testbench alone took 13,475 s in 44 runs of 25 us at 0.25 ns steps at most (131,020 points a
  run, 386 a carrier cycle). The ceiling set 295 of those 386 points; without it a run still takes
  about 204 a cycle, 120 of them on the bridge's commutation edges, which the circuit makes and no
  change of the bench model removes. Looser tolerances stop the run with a time step too small at
  the coil's series node at a commutation; trapezoidal integration, which took about 60% less time
  where it finished, stopped 17 runs at every corner. Without the ceiling the step testbench read
  the undershoot 2.9 mV low at ss_cold (141.8 against 144.7 mV), because vrect's troughs rise at
  large steps. This was first put down to gear's damping of the series-tuned tank, but the coil
  written in a frame that turns at the tank's resonance, which gear cannot damp, moved the
  undershoot as much (sign-off time page). The fix: gear with reltol 1e-4 stays; the ceilings
  follow the convergence record (0.25 ns for the step testbench and 0.35 ns for the frontend
  testbench, where the next larger ceiling moved a figure by a tenth of its margin, and 0.5 ns for
  the amplitude testbench); a run timer from the first release of rst_n ends each run after the
  window of its latest row and places the step, amplitude and line sequences; the step testbench
  runs both releases in one run; the figures' cycle mean reads only its own window; the extracted
  limiter's 86 resistor bars are folded into 40 resistors, eight sections for each long one, which
  takes 14% off a front-end run and moves its figures by a hundredth of their margins (layout
  page). The runs and each lever's gain are on the sign-off time page. CI still needs more than
  its budget, so the frontend testbench and CI's time stay on the pending list.
- The line testbench held its source at 1.70 V until 24 us and ran at most 1 ns steps (at 5 ns an
  earlier circuit stopped on a time step too small at vrect at tt). Its sequence now starts 3.5 us
  after the release of rst_n and runs at most 2 ns steps: at 5 ns, one mismatch sample at ff_hot
  stopped at 7.9 us with a time step too small at vrect, at 2 ns every run at the three corners and
  under mismatch at each finished. A run at tt took about 14 s, against 37 s before, alone in one
  session.
- The run timer first ended every run 4 us after the release of rst_n but those at 4.0 V and no
  load. At 2.5 V and no load the front end's draw still settles then: the quiescent row read
  74.25 uA at tt in the CI run at b5c079b, and the same run taken on to 25 us read 75.06 uA over its
  last 40 cycles, 0.81 uA or 0.14 of the row's margin more. Every run at no load now goes on to
  21 us (75.12 uA over 18 to 21 us), and a carrier-gap run at no load ends 4 us after the carrier's
  return, where vrect has passed its highest point.
- At the crossing ss_best_passives (ss, -20 C, best-case passives), 2.5 V and 2 mA, rst_n was never
  released, though the rail settled at 1.194 V (make crossings on a clone of a477dac, schematic
  reset block). Cause: the reset block's undervoltage replica output vrect_ok, the replica's
  current into its rhigh load, sat at 0.58 to 0.61 V, since the best-case rhigh is 25% under
  typical, and the hold node is pulled down only through two sg13_hv_nmos devices in series, one
  gated by vrect_ok, which at ss and -20 C do not conduct at 0.6 V; hold stays at the rail and the
  delay never starts. Not mended yet: the replica needs a level that clears the stack at every
  corner (a larger load, or a gain stage after it), with the trough of vrect that the rail side
  raises (pending list, crossings_reset).
- Runs still ended well after the window of the latest row that reads them. They now end there:
  frontend runs under load 3.2 us after the release (every row's figure within 0.031 of its margin
  of the 4 us run), the runs at -20 C that serve the first clamp alone likewise, step runs 1.5 us
  after the fall to zero and the 85 C runs that serve the undershoot alone 2 us after the step,
  amplitude runs 3 us after the step back, and the line testbench's mismatch samples, which serve
  the settled comparator alone, 0.2 us into the ramp (sign-off time page, Runs that end with their
  rows).

Drawn core
----------

- Magic extracts one device per gate stripe, so the rectifier came out as 156 devices and the
  limiter's MOS as 92. A whole front end on that netlist took about twice the CPU time of the
  folded one at tt, and the clamp testbench at ff_hot and the front end at -20 C stopped with a time
  step too small at 6.95 and 5.8 us. ``scripts/fold_stripes.py`` folds the stripes of each device
  back into one device with its ng and keeps every extracted capacitor; the check of the folded
  netlist against the raw one is in the drawn core's notes.
- The first limiter floorplan ran its capacitor risers in one column. 200 um of parallel risers
  coupled about 50 fF into alive and 60 fF between gate and vrect. The capacitors now stand in a
  row beside the resistors with risers of a few um, and the extracted couplings are 4.7 fF from
  vrect to alive and 30 fF from vrect to gate (folded extraction, ``make extracted``).
- Resistors split into equal segments gave segment lengths off the 5 nm grid. The script picks an
  even number of segments that each lie on the grid.
- Segments of unequal length at the common 0.8 um pitch broke the salicide-block spacing rules
  (Sal.d, Sal.e), because the blocks no longer merge at the shorter end. The gap between unequal
  neighbours is 1.4 um.
- The 9 pF feedforward capacitor as one cap_cmim of 77.8 um by 77.8 um is over the kit's largest
  MIM area (MIM.g, 5625 um2). It is two halves of 55 um by 55 um, in the netlist and the layout.

Real-number model
-----------------

Figures are from the model testbench (``signoff sim signoff/babrect.toml model --corner tt``), which
compares the model with the rect and clamp testbenches on the extracted rectifier and limiter.

- With the ON resistances taken at a gate drive of VRECT, the model gave 1.598 V at 2.5 V into
  330 Ohm against 1.651 V on the transistors (-3.2%, the worst of the four points). At that load the
  conducting devices see more than VRECT. The model then added the other device's drop (I_OUT times
  its r_on), which gave 1.627 V (-1.4%).
- A conducting device also works from its drain, which stands beyond the opposite rail by its own
  drop, so its gate drive is VRECT plus I_OUT times r'ON. With that, the model gives 1.651 V at
  330 Ohm and 1.174 V at 100 Ohm, where the transistors give 1.651 V and 1.174 V; the worst of the
  four points is now the clamp at 4.0 V (-1.1%).
- ``case`` on a string compiled in Icarus, but matched no item and printed a runtime error with
  exit code 0. The point runner compares strings with ``if``, and every caller of Icarus treats any
  error line in its output as a failure. A character compared with a one-character string literal
  did not match either, so the parameter reader compares ASCII codes.
- After the reservoir shrank from 0.5 nF to the 58.9 pF array, the row model_agreement was missed
  with 8.39% at tt, at 2.5 V into 330 Ohm (1.6509 V on the model against 1.5231 V on the extracted
  bridge, commit e04bd19), and every resistive point was 5.8 to 8.4% high. The series-tuned closure
  took its open-circuit VRECT as (pi/4) Voc, which assumes a flat vrect. With 58.9 pF the bridge
  reaches only 0.762 Voc even with no load (rect testbench, 2.5 V, 1 GOhm). The devices conduct
  both ways, so the coil's current flows into the reservoir and back out within each half cycle,
  vrect swings by 0.90 V peak to peak and the terminals take 0.76 mW. The model now takes this
  no-load ratio, k_open, from a rect run at the same corner at 2.5 V, which is none of the compared
  points. The worst point is then +4.65% at tt, +5.32% at ss_cold and +2.82% at ff_hot, each at
  330 Ohm (commit 3273b4f).
