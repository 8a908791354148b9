babrect datasheet
=================

babrect is a 13.56 MHz wireless-power front end in IHP SG13G2. A cross-coupled bridge of sg13_hv
devices rectifies the carrier of a series-tuned receive coil into a 60 pF on-chip reservoir
(vrect). A shunt limiter, with a device from each coil terminal to vss, keeps vrect at or below
3.3 V, a low-dropout regulator with a PMOS pass device and a 1 nF on-chip output capacitor makes
the 1.20 V rail (vout) for the chip's logic, and a
power-on reset holds the logic until the rail is good. The IP has no logic and no trim, so it has no
synthesis flow and no logic fault.

Ports
-----

==============  =========  =====================================================================
Port            Direction  Description
==============  =========  =====================================================================
coil_p, coil_n  input      coil terminals, 2.5 to 4.0 V peak differential open-circuit amplitude
vref            input      0.60 V reference through the bandgap's 10 kOhm, gates only
vrect           output     rectified node with its reservoir, brought out for test
vout            output     1.20 V rail, 0 to 2 mA
rst_n           output     active-low reset in the vout domain, drives one sg13g2 inverter input
vss             ground     ground and substrate
==============  =========  =====================================================================

Operating conditions
--------------------

======================================  =====================================================
Condition                               Range
======================================  =====================================================
carrier                                 13.56 MHz
coil open-circuit amplitude (peak)      2.5 to 4.0 V
coil                                    1.0 uH, Q of 20 (4.26 Ohm), series-tuned by about
                                        138 pF fixed at typical, balanced, 0.2 pF per pad
reference                               0.60 V behind 10 kOhm
load on vout                            0 to 2 mA
temperature                             -20 to 85 C
process                                 tt, ss and ff with the passives at their worst and best
                                        cases in CI; sf, fs and the crossings in the crossings
                                        record
======================================  =====================================================

The sign-off corners are tt (3.0 V, 27 C), ss_cold (ss, 2.5 V, -20 C, passives worst case) and
ff_hot (ff, 4.0 V, 85 C, passives best case); rows with an amplitude or a temperature of their own
name it in the Where column.

Electrical characteristics
--------------------------

The figures come from the CI run of ``.ci/run`` on a clean clone on 2026-12-27 at commit f8465ac,
on two cores. In it ``signoff run signoff/babrect.toml`` found every row met but the two own rows on
the pending list and caught both planted faults, and ``signoff run signoff/core.toml`` ended
SIGNOFF OPEN with only the five leaf rows failing. Neither is a sign-off. The tables are printed
by ``scripts/datasheet_tables.py`` from that run's ``build/signoff/NAME/spec/table.md``. Worst is
the worst value over the corners, the conditions and the mismatch samples, and Where tells where it
occurred. Margin is the distance of the worst value from the nearer limit, in the row's unit. Source
says what was simulated:

- extracted: every block of the testbench comes from the extracted layout of the drawn core
  (rectifier, limiter), with the testbench's own sources and loads;
- mixed: the rectifier and the limiter are extracted, and the bias, error amplifier, regulator and
  reset blocks are schematic, with estimated wire loads (the Status column says "met on the
  schematic" for these);
- model: a figure of the real-number model (agreement with the extracted bridge, or the published
  case).

Rows before the model rows are the specification's, rows after them are our own. The drawn
leaves (``signoff/core.toml``; DRC, LVS and extraction passed on the rectifier and the limiter; the
rows on the error amplifier, regulator, reset, reservoir and output capacitor fail until those
leaves are drawn, and are pending):

=========================================================================================  ====================  ===========  ======  ====  ==============  ======  =========  =============
Row                                                                                        Name                  Limit        Worst   Unit  Where           Margin  Source     Status
=========================================================================================  ====================  ===========  ======  ====  ==============  ======  =========  =============
Extracted rectifier efficiency at 2.5 V peak into 1 kOhm and the reservoir                 efficiency            at least 60  72.51   %     ff_hot vdd=2.5  12.51   extracted  met
Extracted rectifier efficiency at 2.5 V peak into 1 kOhm, typical (stretch)                efficiency_stretch    at least 75  75.79   %     tt vdd=2.5      0.79    extracted  met (stretch)
Highest rectified node from carrier on, 4.0 V peak, no load, extracted bridge and limiter  vrect_max             at most 3.3  3.1023  V     ff_hot vdd=4.0  0.1977  extracted  met
Extracted limiter loop phase margin while clamping                                         limiter_phase_margin  at least 45  66.46   deg   ss_cold         21.46   extracted  met
Regulator loop phase margin at no load and 2 mA, extracted error amplifier                 loop_phase_margin     at least 45  none    deg                                      not measured
Rail deviation from 1.20 V, ripple included, 2.5 V peak, 2 mA, extracted regulator         rail                  at most 3    none    %                                        not measured
First reset release after the rail is within 2% for good, 2 mA, extracted reset block      no_early_release      at least 0   none    us                                       not measured
Rectifier efficiency at 2.5 V peak into 1 kOhm, extracted reservoir array                  reservoir_efficiency  at least 60  none    %                                        not measured
Rail undershoot for a 0.2 to 2 mA step with 10 ns edges, extracted output capacitor array  undershoot            at most 150  none    mV                                       not measured
=========================================================================================  ====================  ===========  ======  ====  ==============  ======  =========  =============

The whole front end (``signoff/babrect.toml``):

=================================================================================================================================================  =============================  =============================  ===========  ====  =============================================  =======  ======  ==============================
Row                                                                                                                                                Name                           Limit                          Worst        Unit  Where                                          Margin   Source  Status
=================================================================================================================================================  =============================  =============================  ===========  ====  =============================================  =======  ======  ==============================
Whole front end at typical: settled rail at the corner amplitude and 1 mA                                                                          function_typical               at least 1.164, at most 1.236  1.1983       V     tt iload=1m                                    0.0343   mixed   met on the schematic
Whole front end: settled rail at the corner amplitude and 1 mA                                                                                     function                       at least 1.164, at most 1.236  1.1977       V     ss_cold iload=1m                               0.0337   mixed   met on the schematic
Rectifier efficiency at 2.5 V peak into 1 kOhm and the reservoir                                                                                   efficiency                     at least 60                    72.51        %     ff_hot vdd=2.5                                 12.51    mixed   met on the schematic
Rectifier efficiency at 2.5 V peak into 1 kOhm, typical (stretch)                                                                                  efficiency_stretch             at least 75                    75.79        %     tt vdd=2.5                                     0.79     mixed   met on the schematic (stretch)
Rail deviation from 1.20 V, ripple included, 0 and 2 mA, 2.5 and 4.0 V peak                                                                        rail                           at most 3                      0.71542      %     ff_hot iload=2m vdd=2.5                        2.285    mixed   met on the schematic
Rail deviation from 1.20 V under mismatch, 2.5 V peak, 2 mA                                                                                        rail_mismatch                  at most 3                      1.6565       %     tt iload=2m vdd=2.5 sample 9                   1.343    mixed   met on the schematic
Rail undershoot for a 0.2 to 2 mA step with 10 ns edges                                                                                            undershoot                     at most 150                    126.27       mV    ff_hot vdd=2.5                                 23.73    mixed   met on the schematic
Regulator loop phase margin at no load and 2 mA                                                                                                    loop_phase_margin              at least 45                    46.46        deg   ss_cold iload=2m                               1.46     mixed   met on the schematic
Highest rectified node from carrier on, 4.0 V peak, no load                                                                                        vrect_max                      at most 3.3                    3.0877       V     ff_hot iload=0 vdd=4.0                         0.2123   mixed   met on the schematic
Limiter loop phase margin while clamping                                                                                                           limiter_phase_margin           at least 45                    66.46        deg   ss_cold                                        21.46    mixed   met on the schematic
Carrier on to rail within 2% for good                                                                                                              startup_rail                   at most 20                     12.33        us    ss_cold iload=2m vdd=4.0                       7.67     mixed   met on the schematic
Carrier on to reset released                                                                                                                       startup_reset                  at most 20                     15.548       us    ss_cold iload=2m vdd=4.0                       4.452    mixed   met on the schematic
First reset release after the rail is within 2% for good                                                                                           no_early_release               at least 0                     1.9153       us    ff_hot iload=2m vdd=2.5                        1.915    mixed   met on the schematic
Carrier on to reset released under mismatch, 2.5 V peak, 2 mA                                                                                      startup_reset_mismatch         at most 20                     10.963       us    tt iload=2m vdd=2.5 sample 3                   9.037    mixed   met on the schematic
No early release under mismatch, 2.5 V peak, 2 mA                                                                                                  no_early_release_mismatch      at least 0                     1.3934       us    tt iload=2m vdd=2.5 sample 9                   1.393    mixed   met on the schematic
Bias current after a slow and a fast supply ramp, over its forced operating value                                                                  bias_startup                   at least 0.95                  0.99998            tt                                             0.04998  mixed   met on the schematic
Quiescent current at 2.5 V peak, no load, limiter off                                                                                              quiescent                      at most 80                     74.821       uA    tt iload=0 vdd=2.5                             5.179    mixed   met on the schematic
Real-number model against transistors on the rectified voltage                                                                                     model_agreement                at most 5                      4.655        %     tt                                             0.345    model   met on the schematic
Model against the published cross-coupled case: power, efficiency and both optimum loads                                                           published_case                 at most 5                      1.264        %     tt                                             3.736    model   met
Highest rail from carrier on; it feeds thin-oxide logic                                                                                            vout_peak                      at most 1.32                   1.2164       V     ff_hot iload=0 vdd=2.5                         0.1036   mixed   met on the schematic
Peak-to-peak of the carrier-cycle mean of vrect over the last 40 cycles, 4.0 V, no load (no sustained envelope oscillation)                        vrect_wobble                   at most 20                     4.6056       mV    ss_cold iload=0 vdd=4.0                        15.39    mixed   met on the schematic
Highest rst_n from 0.5 us into a 1 us carrier gap at 16 us to the carrier's return, 2.5 V, 2 mA                                                    carrier_gap_reset              at most 0.3                    -0.00015224  V     ff_hot gap_start=16u iload=2m vdd=2.5          0.3002   mixed   met on the schematic
Reset release after the gap, counted from the rail's return through 1.13 V                                                                         carrier_gap_delay              at least 2                     2.938        us    ff_hot gap_start=16u iload=2m vdd=2.5          0.938    mixed   met on the schematic
Lowest rst_n after the 0.2 to 2 mA step and the release; it must stay released                                                                     reset_after_step               at least 0.6                   1.0727       V     ff_hot vdd=2.5                                 0.4727   mixed   met on the schematic
Highest rail after the load falls from 2 to 0.2 mA                                                                                                 release_overshoot              at most 1.32                   1.2978       V     ff_hot vdd=2.5                                 0.0222   mixed   met on the schematic
Highest rail after the load falls from 2 mA to zero                                                                                                release_overshoot_no_load      at most 1.32                   1.308        V     ff_hot vdd=2.5                                 0.012    mixed   met on the schematic
Highest vrect after the load falls from 2 mA to zero                                                                                               release_vrect                  at most 3.3                    3.0161       V     ff_hot vdd=4.0                                 0.2839   mixed   met on the schematic
Highest rail after the carrier returns from the gap                                                                                                carrier_gap_vout_peak          at most 1.32                   1.2043       V     ff_hot gap_start=16u iload=2m vdd=2.5          0.1157   mixed   met on the schematic
Highest rectified node from carrier on at -20 C, 4.0 V peak, no load (first clamp before the limiter's own bias is up)                             vrect_max_cold                 at most 3.3                    3.0429       V     ff_hot first_clamp=1 iload=0 temp=-20 vdd=4.0  0.2571   mixed   met on the schematic
Highest rectified node from carrier on through the return from a 1 us carrier gap at 16 us, 4.0 V peak, no load                                    vrect_after_gap                at most 3.3                    3.1299       V     ff_hot gap_start=16u iload=0 vdd=4.0           0.1701   mixed   met on the schematic
Clamp level under mismatch, 4.0 V behind 36 Ohm; 3.3 V less the 0.16 V by which the front end's vrect peak exceeds this level at ff_hot            clamp_mismatch                 at most 3.13                   2.7989       V     tt sample 15                                   0.3311   mixed   met on the schematic
Limiter loop phase margin while clamping, under mismatch                                                                                           limiter_phase_margin_mismatch  at least 45                    71.26        deg   tt sample 12                                   26.26    mixed   met on the schematic
Clamp level, 4.0 V behind 36 Ohm; at least the sense divider's own 2.70 V (4.5 times vref), at most 3.13 V as under mismatch                       clamp_level                    at least 2.7, at most 3.13     2.7773       V     ss_cold                                        0.0773   mixed   met on the schematic
Rail undershoot for the 0.2 to 2 mA step at 85 C, 2.5 V peak                                                                                       undershoot_hot                 at most 150                    128.05       mV    ss_cold temp=85 undershoot_only=1 vdd=2.5      21.95    mixed   met on the schematic
Largest fall of the rail below its running peak from carrier on to the first release of rst_n                                                      startup_monotonic              at most 10                     12.24        mV    ff_hot iload=2m vdd=2.5                        -2.24    mixed   missed on the schematic
Rail deviation from 1.20 V while vrect ramps over 1.7 to 3.3 V at 0.16 V/us and steps by 0.3 V in 10 ns                                            line_rail                      at most 3                      0.94558      %     ss_cold iload=2m                               2.054    mixed   met on the schematic
Lowest rst_n over the same line sequence; it must stay released                                                                                    line_reset                     at least 0.6                   1.1886       V     ss_cold iload=2m                               0.5886   mixed   met on the schematic
Highest overshoot-comparator output on the settled rail before the line ramp, under mismatch; the rail pull-down draws 1.6 uA at 0.45 V at ff_hot  comparator_settled_mismatch    at most 0.2                    0.056255     V     tt iload=2m quiet_only=1 sample 12             0.1437   mixed   met on the schematic
Rail deviation from 1.20 V while the coil amplitude steps from 2.5 to 4.0 V and back with 20 ns edges                                              amplitude_rail                 at most 3                      5.9354       %     ss_cold iload=2m                               -2.935   mixed   missed on the schematic
Lowest rst_n over the same amplitude steps; it must stay released                                                                                  amplitude_reset                at least 0.6                   1.1288       V     ss_cold iload=2m                               0.5288   mixed   met on the schematic
=================================================================================================================================================  =============================  =============================  ===========  ====  =============================================  =======  ======  ==============================

The crossings of the ranges (sf and fs, the temperature ends at tt, ss and ff, and the passives
against the transistors) are recorded in ``doc/crossings.rst``; they ran outside CI on the
extracted core. In the last run (the netlists of commit ae89488) every row with a figure is met,
the undershoot at 137.7 mV or less; at ss_best_passives rst_n is never released at 2.5 V and 2 mA,
which is on the pending list.

Quiescent current and area
--------------------------

The quiescent current row above is the current drawn from the carrier at 2.5 V peak with no load at
typical, in the front-end testbench. It is not converged to a tenth of its margin at the testbench's
0.35 ns ceiling. On the circuit before the 800 um pass device, where this row read 75.07 uA, it
was 75.8 to 76.8 uA at finer ceilings or with the meter's charge integrated in the simulator
(single runs outside CI, sign-off time page, The quiescent figure and the ceiling), still under
80 uA; this is on the pending list. There vrect is near 1.94 V (the rect
testbench gives 1.944 V at 2.5 V into 33 kOhm, about the quiescent load, extracted bridge,
efficiency map record). The model's regulator testbench measures its draw at a DC vrect of 2.5 V and
gives 81.8 uA (model record); the model takes that figure as a constant draw at every vrect.

============================  ====================================  ==========  =====================
Part                          Size                                  Area (mm2)  Source
============================  ====================================  ==========  =====================
rectifier                     97.0 um by 87.1 um                    0.0085      drawn
limiter                       342.9 um by 353.6 um                  0.121       drawn
reservoir, 59 pF              8 cap_cmim plates of 70 um by 70 um   0.039       schematic, plates
output capacitor, 1 nF        125 plates of 73 um by 73 um          0.666       schematic, plates
bias, erramp, regulator, por  not drawn                             not known   schematic
============================  ====================================  ==========  =====================

The drawn areas are the cells' own figures from ``signoff run signoff/core.toml --only drc,lvs``
(rectifier.area_um2 8451 and limiter.area_um2 121240), and the sizes are the bounding boxes of
the GDS that ``make layout`` draws. The capacitor areas are the MIM plate areas of the
schematic's plates, without spacing or wiring. The bias, amplifier, regulator and reset blocks are
not drawn, so their area is not known.

MIM budget
----------

The kit's DRC deck, with the recommended rules that sign-off runs, refuses more than 174,800 um2 of
MIM in a layout and any plate over 75 x 75 um (5,625 um2). We hold the whole IP to 150,000 um2,
which leaves the chip about 25,000 um2 of its own. The table is written by
``scripts/mim_count.py --table doc/mim_budget.rst`` from the netlists under babrect, with the kit's
typical cap_cmim figures (1.5 fF/um2 and 0.04 fF/um of perimeter); ``make mim`` prints the same
total and fails on a plate over 5,625 um2.

.. include:: mim_budget.rst

The rectified side is inside its share (the reservoir at 39,200 um2 of 40,000 um2). The IP as a
whole is still 593,496 um2 over the budget, because the output capacitor holds 666,125 um2; it comes
down to about 140 pF with the regulator's new loop.

Efficiency and optimum loads
----------------------------

The efficiency map and the optimum loads come from the real-number model at typical, with
transistor points from the rect testbench on the extracted rectifier. Both records, and the curves
in the next section, were made on the 0.5 nF reservoir and the single shunt on vrect (commits
1c1f0b4, 46548ce and 6c72f6c), and have not been made again on the 60 pF reservoir. With 60 pF the
rect testbench gives 75.8% at 2.5 V into 1 kOhm at tt on the extracted rectifier, against the
83.2% that they show, and the model's series-tuned closure now takes its no-load ratio from a
run at the corner (``doc/model.rst``). Their records, with the
runs that made them, are ``doc/efficiency_map.rst`` and ``doc/optimum_load.rst``; the model and
its differences from the transistors are described in ``doc/model.rst``.

The optimum loads of the model (``make optimum-load`` at commit 1c1f0b4, model parameters from the
model testbench at tt), each simulated once on the transistors (rect testbench, extracted
rectifier, tt):

=======  ==============  ====================  ========================  ======================
Voc (V)  closure         load for power (Ohm)  output power, model (mW)  transistors (mW)
=======  ==============  ====================  ========================  ======================
2.5      series-tuned    82.86                 13.9                      14.0
3.0      series-tuned    66.64                 24.1                      23.7
4.0      series-tuned    51.25                 53.5                      50.6
2.5      stiff           86.54                 11.9                      14.0
3.0      stiff           65.67                 20.4                      23.7
4.0      stiff           47.42                 44.4                      50.0
=======  ==============  ====================  ========================  ======================

The model's efficiency optimum does not serve as a design figure. The series-tuned closure puts it
beyond 1 MOhm, where the transistors convert less than 1%, and the stiff closure at 112 to 215 Ohm
with 50 to 56%, where the transistors convert 73 to 77%. On the transistors the efficiency peaks
near 1 kOhm at 2.5 V (83.2%) and near 330 Ohm at 4.0 V (81.0%) among the loads of the efficiency
map record, whose model and transistor figures stand side by side.

On the 60 pF reservoir the model's VRECT is held to the transistors at the model testbench's four
points, 4.65% at worst at tt in the CI run. Its error grows with the load current. The table below
comes from single runs outside CI at tt on commit ba0fd3f. The transistor figures are the rect
testbench's (extracted rectifier and limiter, schematic bias block, ``signoff sim
signoff/babrect.toml rect --corner tt --at vdd=2.5,4.0 --at rload=100,330,1000`` and again with 3300
to 100000 Ohm). The model figures come from the model with its limiter, run in Icarus by the model
testbench's own point runner (``run_model`` in ``scripts/model_bench.py``,
``benches/model_points.sv``) on the parameters of the model testbench's tt run on the same netlists.
From 1 kOhm up at 4.0 V the limiter clamps, and the model's clamp sits below the transistors'.

============  ===================  =================  ===================  =================
Load (Ohm)    2.5 V, model (V)     2.5 V, error (%)   4.0 V, model (V)     4.0 V, error (%)
============  ===================  =================  ===================  =================
100           1.123                +4.0               2.098                +4.3
330           1.594                +4.7               2.693                +4.0
1 k           1.794                +2.6               2.776                -1.4
3.3 k         1.871                +0.9               2.776                -2.1
10 k          1.894                +0.3               2.777                -2.3
100 k         1.905                +0.0               2.777                -2.4
============  ===================  =================  ===================  =================

.. image:: plots/efficiency_load.png

.. image:: plots/efficiency_map.png

Curves
------

The plots below are made by ``make datasheet-plots`` (``scripts/datasheet_plots.py``) from
``signoff sim`` runs at tt; ``doc/plots/runs.txt`` lists every command, the commit and the date.
Where the drawn core takes part, the schematic and the extracted rectifier and limiter stand side
by side.

Start-up from carrier on at 2.5 V and 4.0 V peak, 2 mA (frontend testbench, schematic and
extracted):

.. image:: plots/startup_2v5.png

.. image:: plots/startup_4v0.png

Load step from 0.2 to 2 mA and back at 2.5 V peak (step testbench, schematic and extracted):

.. image:: plots/step_2v5.png

Regulator loop gain at vrect of 1.70 V and 3.3 V, no load and 2 mA (ldo_loop testbench; schematic
only, because the regulator blocks are not drawn):

.. image:: plots/ldo_loop.png

Limiter loop gain while clamping, 4.0 V behind 36 Ohm (limiter_loop testbench, schematic and
extracted):

.. image:: plots/limiter_loop.png

Drawn core (``make layout-pictures``), the rectifier and the limiter:

.. image:: ../layout/rectifier.png

.. image:: ../layout/limiter.png
