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
     - Not built yet. The drawn rectifier and limiter core needs a configuration of kind analog
       with DRC, LVS and the 60% efficiency row on the extracted netlist at every corner.
     - listed in ``signoff/pending`` until the core is drawn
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
