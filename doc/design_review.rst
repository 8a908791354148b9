Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the plan. Each
fault below was shown with a concrete failing case. A second reading of the plan later added three
cases (S1 to S3). The table keeps the fix we took and the testbench or run that now covers each case.
Rows marked "own row" are rows of our own in ``signoff/babrect.toml``, beside the locked ones.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bridge sized for the efficiency optimum (r'ON 200 to 230 Ohm) leaves vrect at 1.3 to 1.6 V
       at 2.5 V peak, 2.06 mA and ss_cold, below what the regulator and the input stages need.
     - blocker
     - The bridge is sized for headroom first. The size sweep holds vrect at 1.83 V average and
       1.80 V at the trough at ss_cold, 2.06 mA (150 um NMOS, 240 um PMOS per side).
     - frontend rows rail, startup_rail and no_early_release at 2.5 V and 2 mA, every corner; the
       frontend testbench prints the vrect trough; ``make bridge-sweep``
   * - R2
     - The voltage-fed model bounds the efficiency at 2.5 V to 53 to 60%, and predicts 36 to 47%
       at the headroom size.
     - blocker
     - Efficiency is judged on the transistor testbench with the series-tuned coil. The plain
       bridge gives 82 to 84% at every corner on the schematic, so the gate-biased second attempt
       was not needed.
     - efficiency row, every corner; the size sweep in the bridge size note
   * - R3
     - At carrier on, 4.0 V and no load, the Miller capacitor pulls the pass gate low before the
       bias is up and vout follows vrect above 1.32 V.
     - blocker
     - The pass gate is held at vrect until a delayed bias-good (ready), the soft-start capacitor
       is emptied until then, and the first stage is clamped. The first cut did reach 1.87 V at
       3.0 V peak, because bias-good came up while the soft-start capacitor still held the
       reference, and this fix was added then.
     - frontend start-up rows at 4.0 V and no load; own row vout_peak at every frontend point
   * - R4
     - A legal 0.2 to 2 mA step takes vout through a 1.09 V falling trip and pulses rst_n.
     - major
     - The falling trip is at 0.956 V (rising 1.133 V).
     - own row reset_after_step (lowest rst_n after the step and the release)
   * - R5
     - 150 kOhm on fb with 30 to 50 fF puts a pole at 21 to 35 MHz and costs the 2 mA phase margin.
     - major
     - cap_cmim across the upper divider resistor, sized with the error amplifier's input
       capacitance.
     - loop_phase_margin at no load and 2 mA, both ends of vrect, every corner (the loop is broken
       at the pass gate, which every loop passes)
   * - R6
     - The start-up rows hold the rail within 2% with ripple and mismatch, tighter than the 3%
       budget.
     - major
     - 20 mV budget, input pair of 100 um by 1 um per side, common-centroid divider at layout.
     - startup_rail, no_early_release and their 20-sample mismatch rows
   * - R7
     - A 1 us carrier gap at 2.5 V and 2 mA lets rst_n follow vout down without being asserted, and
       it releases with no delay when the carrier returns.
     - major
     - vrect undervoltage path in the reset block, asserted at zero bias current, which clears the
       delay capacitor.
     - own rows carrier_gap_reset and carrier_gap_delay (frontend testbench with a gap at 16 us)
   * - R8
     - A 2 nF output capacitor does not reduce the undershoot.
     - minor
     - The proportional gain (gm1 Rz) is the lever. The first stage runs at 14 uA with a 44 kOhm
       nulling resistor.
     - undershoot row, every corner
   * - S1
     - The efficiency row is required on extracted transistors, but only the schematic is judged,
       and no configuration of kind analog exists for the drawn core.
     - major
     - The rectifier and the limiter are drawn by script. ``signoff/core.toml`` (kind analog)
       judges DRC, LVS and the efficiency, the clamp level and the limiter margin on their
       extraction at every corner, and ``signoff/babrect.toml`` simulates the extracted core in
       every testbench.
     - ``signoff/core.toml``; every row of ``signoff/babrect.toml``
   * - S2
     - A load release from 2 mA to 0.2 mA or to zero drives the rail above 1.32 V, because the
       integrator is too slow to help the proportional path.
     - major
     - An overshoot comparator in the error amplifier (2:1 input pair, about 25 mV on fb) drives a
       rail pull-down of about 2 mA. At typical the release to zero peaked at 1.343 V without it
       and 1.298 V with it (step testbench, schematic, during design); the worst in the CI run is
       1.314 V at ff_hot.
     - own rows release_overshoot, release_overshoot_no_load and release_vrect (step testbench at
       2.5 and 4.0 V)
   * - S3
     - A Thevenin source without the coil's envelope inductance hides a second unity crossing near
       the 4.5 MHz resonance with the reservoir, and sustained ringing below 3.3 V passes
       vrect_max.
     - major
     - The limiter loop testbench has (pi^2/4) L = 2.47 uH in series with the Thevenin resistance,
       in a measured case (3.3 V, 40 Ohm) and a conservative one (4.0 V, 36 Ohm), and the margin is
       taken at the last unity crossing. The frontend testbench prints the peak-to-peak of the
       carrier-cycle mean of vrect.
     - limiter_phase_margin; own row vrect_wobble at 4.0 V and no load

Second round
------------

The first cut was run at the crossings of the ranges, under mismatch of the limiter, on a line
ramp and during start-up with its inner nodes probed (C1 to C7). The plan's sections on the model,
the layout, the sign-off configurations, the faults and the time budget were then read against the
specification and the circuit (P1 to P3). No limit was eased. The figures after the fix come from
the CI run named in the README and from the crossings record, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ff, -20 C, 4.0 V, no load: vrect reached 3.344 V at the first clamp after carrier on (about
       1.05 us), before the limiter's bias and switched feedforward were up.
     - blocker
     - The switched feedforward is 9 pF, its switch gate is on vrect so it is on from the first
       threshold, and the sense tap is lower (4 of 18 equal units). The gate hold is larger, so the
       bigger capacitor does not turn the shunt on during the ramp.
     - own row vrect_max_cold (frontend at -20 C, 4.0 V, no load, every corner); clamp row of
       ``signoff/core.toml`` on the extraction; clamp testbench in ``make crossings``
   * - C2
     - ss, 85 C, 2.5 V: undershoot 153 mV for the 0.2 to 2 mA step.
     - major
     - The error amplifier is a mirror OTA with a PMOS second stage whose sink copies the fb side
       at 2:1, a proportional path past the Miller capacitor.
     - own row undershoot_hot (step testbench at 85 C, every corner); undershoot in
       ``make crossings``
   * - C3
     - sf, 85 C, 4.0 V behind 36 Ohm: limiter margin 39.6 deg; lowest of 30 mismatch samples at tt
       45.2 deg.
     - major
     - The feedforward switch was driven from alive and barely on at a high shunt gate, so its
       resistance sat in series with the capacitor near the crossover. Its gate is on vrect.
     - limiter_phase_margin (every corner, on the extraction); own row
       limiter_phase_margin_mismatch (20 samples); ``make crossings``
   * - C4
     - A line ramp 1.7 to 3.3 V in 10 us at 2 mA: the rail oscillated at about 10 MHz between 1.22
       and 1.32 V; the overshoot comparator's integrator reset and gate lift took the loop over.
       The soft start at 4.0 V, ff, -20 C showed six pull pulses.
     - blocker
     - out1 and the pass gate are both referred to vrect (mirror OTA, PMOS second stage), so the
       Miller capacitor sees no change when vrect moves. The comparator only drives the rail
       pull-down.
     - own rows line_rail and line_reset (line testbench: ramps at 0.16 V/us up and down and
       0.3 V steps with 10 ns edges, 0 and 2 mA, every corner); own row startup_monotonic
       (largest fall of vout below its running peak, carrier on to release)
   * - C5
     - Limiter clamp sigma 22 mV under mismatch (30 samples at tt); three sigma over the 3.275 V
       peak at ff_hot crossed 3.3 V.
     - major
     - Longer, larger OTA loads and mirrors and a larger input pair, and a lower tap. In the CI
       run the clamp level spans 2.758 to 2.801 V over 20 samples at tt, a sigma of 12 mV, on the
       extracted limiter.
     - own row clamp_mismatch (at most 3.13 V, 20 samples); own row comparator_settled_mismatch
       (overshoot comparator under mismatch on the settled rail, 20 samples)
   * - C6
     - A 1 us carrier gap at 4.0 V: vrect 3.333 V at ss_cold in the limiter testbench.
     - major
     - With its switch on vrect, the feedforward stays on the gate through the gap, so the
       return of the carrier is clamped like the first peak.
     - own row vrect_after_gap (frontend with a gap at 16 us, 4.0 V, no load, every corner)
   * - C7
     - Thin margins that extraction would take: limiter 47.5 deg, vrect 3.275 V, release
       1.314 V, undershoot 139.7 mV.
     - minor
     - Design targets on the schematic before drawing: 55 deg, 3.25 V, 1.305 V, 135 mV. Met by
       the fixes above; the figures on the extraction are in the README.
     - the rows above, on the extraction
   * - P1
     - Table II closed with the coil at the carrier gives VRECT -5.0% at 2.5 V into 1 kOhm and
       -11.5% at 4.0 V open against the transistors, and 19% efficiency against 83%; the bridge is
       current-fed, not voltage-fed.
     - blocker
     - The model has both closures: Table II through the coil's resistance (stiff source, checked
       on the published case) and the current-fed closure with the envelope inductance, its
       default. The current-fed closure with the gate drive of the conducting devices meets the
       transistors within 1.2% at four points (model record).
     - model_agreement (model testbench) and published_case (published testbench)
   * - P2
     - The extracted core has one device per gate stripe, so a front-end run grows several times
       and CI with it.
     - major
     - The first extracted front end at tt took about twice the folded one's CPU time and some runs
       stopped on a time step too small. The stripes are folded back into devices with every
       extracted capacitor kept, checked once against the raw extraction (drawn core notes).
     - ``make extracted``; the README records the CI wall time
   * - P3
     - A bridge slip (0.4 times the width) still gives 70% and the model follows its own sweep, so
       no short testbench catches it.
     - major
     - The model-moving fault is the bottom resistor of the limiter's sense divider drawn about
       10% long. It lowers the clamp by about 0.19 V, and with it the model's clamp figure and its
       4.0 V point (hand run on a patched copy, extracted core, in the README); the limiter loop
       testbench sees it through the own row clamp_level.
     - ``[[fault]]`` ``limiter_divider_bottom_long.patch`` in ``signoff/babrect.toml``

Third round
-----------

The plan for the whole macro (every leaf drawn, one top cell, the model as the chip's view and a
load-modulation uplink) was read against the specification, its locked rows and the built circuit
(M1 to M5). The kit's DRC deck was run on a 36-plate test array with the switches that signoff uses,
the waveforms and loop data of the last CI run were read for what smaller capacitors change (M6,
M7), and a run outside CI stepped the coil amplitude (M8). No limit was eased. The capacitor budget
is taken in two steps: the rectified side (reservoir, limiter, plates) first, then the rail side
(output capacitor and the regulator's loop).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - The kit's deck with its recommended rules refuses more than 174,800 um2 of MIM in a layout
       (MIM.gR) and any plate over 5,625 um2 (Mim_g). The netlists held 1,038,952 um2 in 202
       plates, and the Miller capacitor was one 155 x 155 um plate.
     - blocker
     - At most 150,000 um2 in all. The reservoir is 8 plates of 70 x 70 um (39,200 um2) and the
       Miller capacitor five plates of 69.32 um; the output capacitor (666,125 um2) comes down
       with the regulator's new loop.
     - ``make mim`` (total and largest plate from the netlists, fails on a plate over 5,625 um2);
       every row again at three corners, under mismatch and at the crossings
     - rectified side done; rail side in the next step
   * - M2
     - Leaf rows on the front end repeat whole all-extracted runs, about 61 minutes of CI.
     - major
     - Leaf rows at one point each, the macro's extraction folded.
     - README records CI's wall time
     - recorded for this step; leaf rows come with the drawn leaves
   * - M3
     - The model's undershoot taken from the loop deck at no load and 2 mA misses the step from
       0.2 mA.
     - major
     - Loop deck at the step's two states, the pass gate's slew from the regulator's run.
     - the model's undershoot row against the step testbench
     - planned with the model as the chip's view
   * - M4
     - A load modulator on the coil terminals is undone by the limiter at 4.0 V.
     - major (planned mode)
     - lm also lowers the clamp through a switched unit of the sense divider.
     - the planned load-modulation rows
     - planned after the macro
   * - M5
     - vss carries the shunt's and the bridge's currents and the returns of the divider and the
       por; 0.3 Ohm shared takes 4 mV of the start-up band.
     - major
     - A power ground strap and a quiet ground piece, joined at the vss pin.
     - rail and start-up rows at 4.0 V with that resistance in place
     - planned with the macro
   * - M6
     - On 60 pF the vrect ripple at 4.0 V and no load would be about 2.5 V with the shunt on vrect,
       and the trough at 2.5 V and 2 mA about 1.55 V.
     - blocker
     - The shunt is a common-centroid pair from each coil terminal to vss, drawn again. The ripple
       turned out to be set by the coil and the reservoir, not by where the shunt sits (0.85 to
       1.0 V at 4.0 V, design notes), and the clamp holds vrect under 3.3 V. The trough is 1.29 to
       1.39 V at 2.5 V and 2 mA, and a 1.3 pF capacitor from vrect to the pass gate keeps the rail's
       ripple inside the start-up band.
     - vrect_max, vrect_max_cold, vrect_after_gap from carrier on at 4.0 V, every corner; rail rows
       at 2.5 V and 2 mA with the trough and the ripple printed; startup_monotonic
     - done, but for startup_monotonic at ff_hot (12.24 mV in the CI run at f8465ac), which is
       pending
   * - M7
     - The regulator's no-load loop keeps 19.5 degrees near 15 to 21 kHz below its crossover.
     - major
     - An own row on the lowest margin below crossover, an operating point without the fallback.
     - ldo_loop at every corner
     - next step, with the output capacitor
   * - M8
     - A step of the coil amplitude within the range at full load pulled the rail to about half and
       asserted rst_n. The pass-gate hold's delayed ready level was referred to vss and lagged a
       fast vrect rise.
     - blocker
     - The ready delay node rests at vss in the ready state and inverters on vrect drive the hold,
       so a moving vrect needs no follow-up; the por's undervoltage path follows the mean of vrect.
     - own amplitude testbench, 2.5 to 4.0 V and back with 20 ns edges, 0 and 2 mA, every corner:
       rows amplitude_rail (3%) and amplitude_reset (rst_n at least 0.6 V)
     - holds mended and rst_n stays released; the rail still falls 4.6 to 5.9% on the step back
       at 2 mA (CI run at f8465ac), so amplitude_rail is pending with three recorded attempts

Fourth round
------------

The capacitor budget and the time of CI were planned again after the rectified side landed (60 pF
reservoir, shunt pair on the coil terminals). F1 is the case that comes first, since nothing else
can land while CI runs over its time; F2 to F10 belong to the rail side and are taken there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - CI on a two-core machine: the CI run at fd3fb57 used 20,900 CPU seconds, about 175 minutes
       on two cores against CI's 120. The frontend testbench took 13,475 s in 44 runs of 25 us at
       0.25 ns steps at most (386 points a carrier cycle).
     - blocker
     - A budget of 10,000 CPU seconds for the whole CI run. The cause of the small steps found: the
       bridge's commutation edges set about 200 points a cycle, and the ceiling serves vrect's
       peaks and troughs within the cycle (not gear's damping of the tank: the coil in a frame
       that turns at its resonance moves them as much); looser tolerances and trapezoidal
       integration stop on a time step too small at the coil's series node. Ceilings from the
       convergence record (0.25 ns step, 0.35 ns frontend, 0.5 ns amplitude, 2 ns line); a run
       timer that ends each run after its latest row's window and places the step, amplitude and
       line sequences; both releases of the step testbench in one run; a cycle mean that reads only
       its window; two rows narrowed off the corner that already is their temperature, where a
       locked row reads the same run. Each lever timed on one frontend run at tt (the sign-off time
       page): 419 s to 208 s. The runs at no load end at 21 us, since the quiescent draw still
       settles 4 us after the release, and a carrier-gap run at no load 4 us after the carrier's
       return. The extracted limiter's resistor bars folded into eight sections a resistor (14% off
       a run).
     - CI's CPU line and per-bench table (the README); the convergence record; the sign-off time
       page; ``make frontend``
     - open: the CI run at f8465ac on a clean clone, held to two cores, was green with the
       verdicts of fd3fb57 but took 124 minutes and 14,696 CPU seconds (user and system), on a
       machine that ran unchanged runs about 1.5 times as long as in the CI run at a477dac (88
       minutes, 10,324 CPU seconds against the budget of 10,000); the frontend, step and amplitude
       testbenches are over their allowances, each with its recorded attempts on the pending list

Later cases
-----------

Cases found on the built circuit after the plan's reviews.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - tt, -20 C, 2.5 V: the 0.2 to 2 mA step undershoots 151.4 mV, as the reservoir's troughs
       fall below what the pass device needs.
     - major
     - An 800 um pass device with a 1.3 pF tracking capacitor.
     - ``make crossings``, corners tt_cold and tt_hot
     - met, 128.0 mV
