# babrect

babrect is a 13.56 MHz wireless-power front end for a wearable sensor chip in IHP SG13G2. It turns
the differential carrier of a series-tuned receive coil into a regulated 1.20 V rail for the chip's
logic. A cross-coupled bridge of sg13_hv devices charges a 60 pF on-chip reservoir (vrect), a shunt
limiter with a device from each coil terminal to vss keeps vrect at or below 3.3 V, a two-stage
Miller error amplifier with a PMOS pass device and a 1 nF on-chip output capacitor makes the rail
(vout), and a power-on reset holds the logic until the rail is good. The 0.60 V reference comes from the chip's bandgap. The IP has no logic and no trim.

```
                  vrect (60 pF)                                   vout 1.20 V (1 nF)
coil_p o--+--------+---+---------+---------+-----------[pass PMOS]----+---+------o vout
          | bridge |   |         |         |               | gate      |   |
coil_n o--+--------+ limiter    bias     erramp -----------+    divider+Cff  por --o rst_n
  (shunt pair on   |   |         |  ready  + -  |  pull-down         | fb   |
   both terminals) |   |         |                                   |      |
vref   o---------------+---------+----[soft start]--------- fb -------+------+
```

| Port | Direction | Description |
|---|---|---|
| coil_p, coil_n | input | coil terminals, 2.5 to 4.0 V peak differential open-circuit amplitude |
| vref | input | 0.60 V reference through the bandgap's 10 kOhm, gates only |
| vrect | output | rectified node with its reservoir, brought out for test |
| vout | output | 1.20 V rail, 0 to 2 mA |
| rst_n | output | active-low reset in the vout domain, drives one sg13g2 inverter input |
| vss | ground | ground and substrate |

## Results

The figures below come from the CI run of `.ci/run` on a clean clone on 2026-12-27 at commit
f8465ac, on two cores, simulated in ngspice 45 with the kit's models. In it `signoff run signoff/babrect.toml`
found every row met but the two own rows on the pending list (spec OPEN) and caught both of its
planted faults, and `signoff run signoff/core.toml` caught its one and ended SIGNOFF OPEN with
only the five leaf rows failing; neither is a sign-off. In both configurations the rectifier and the
limiter are simulated from their extracted layout (Magic, capacitance only, gate stripes folded back
into devices, long resistors into eight sections); the bias, error amplifier, regulator and reset blocks, the 60 pF reservoir and the
1 nF output capacitor are schematic, with estimated wire loads (kit cparasitic). The Status column is
signoff's own: "met" where every listed cell in the testbench is extracted, "met on the schematic"
where listed schematic blocks take part as well. The core configuration holds one row on each
leaf; the five rows on leaves that are not drawn yet fail for want of a layout and are pending.
The rect, clamp and limiter testbenches include the bias block's schematic as part of the deck. The
two model rows compare the real-number model with the extracted bridge (model testbench) and with
the published case (published testbench). Each table is printed from that run's
`build/signoff/NAME/spec/table.md` by `scripts/results_table.py`, with the worst value over the
corners (tt, ss_cold, ff_hot), the conditions and the 20 mismatch samples, and where it occurred.
The datasheet (`doc/datasheet.rst`) gives the same figures with their margins.

Drawn leaves (`signoff/core.toml`; DRC, LVS and extraction passed on the rectifier and the limiter):

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Extracted rectifier efficiency at 2.5 V peak into 1 kOhm and the reservoir | at least 60 | 72.51 | % | ff_hot vdd=2.5 | met |
| Extracted rectifier efficiency at 2.5 V peak into 1 kOhm, typical (stretch) | at least 75 | 75.79 | % | tt vdd=2.5 | met (stretch) |
| Highest rectified node from carrier on, 4.0 V peak, no load, extracted bridge and limiter | at most 3.3 | 3.1023 | V | ff_hot vdd=4.0 | met |
| Extracted limiter loop phase margin while clamping | at least 45 | 66.46 | deg | ss_cold | met |
| Regulator loop phase margin at no load and 2 mA, extracted error amplifier | at least 45 |  | deg |  | not measured |
| Rail deviation from 1.20 V, ripple included, 2.5 V peak, 2 mA, extracted regulator | at most 3 |  | % |  | not measured |
| First reset release after the rail is within 2% for good, 2 mA, extracted reset block | at least 0 |  | us |  | not measured |
| Rectifier efficiency at 2.5 V peak into 1 kOhm, extracted reservoir array | at least 60 |  | % |  | not measured |
| Rail undershoot for a 0.2 to 2 mA step with 10 ns edges, extracted output capacitor array | at most 150 |  | mV |  | not measured |

Whole front end (`signoff/babrect.toml`). Rows after the published case are our own:

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Whole front end at typical: settled rail at the corner amplitude and 1 mA | at least 1.164, at most 1.236 | 1.1983 | V | tt iload=1m | met on the schematic |
| Whole front end: settled rail at the corner amplitude and 1 mA | at least 1.164, at most 1.236 | 1.1977 | V | ss_cold iload=1m | met on the schematic |
| Rectifier efficiency at 2.5 V peak into 1 kOhm and the reservoir | at least 60 | 72.51 | % | ff_hot vdd=2.5 | met on the schematic |
| Rectifier efficiency at 2.5 V peak into 1 kOhm, typical (stretch) | at least 75 | 75.79 | % | tt vdd=2.5 | met on the schematic (stretch) |
| Rail deviation from 1.20 V, ripple included, 0 and 2 mA, 2.5 and 4.0 V peak | at most 3 | 0.71542 | % | ff_hot iload=2m vdd=2.5 | met on the schematic |
| Rail deviation from 1.20 V under mismatch, 2.5 V peak, 2 mA | at most 3 | 1.6565 | % | tt iload=2m vdd=2.5 sample 9 | met on the schematic |
| Rail undershoot for a 0.2 to 2 mA step with 10 ns edges | at most 150 | 126.27 | mV | ff_hot vdd=2.5 | met on the schematic |
| Regulator loop phase margin at no load and 2 mA | at least 45 | 46.46 | deg | ss_cold iload=2m | met on the schematic |
| Highest rectified node from carrier on, 4.0 V peak, no load | at most 3.3 | 3.0877 | V | ff_hot iload=0 vdd=4.0 | met on the schematic |
| Limiter loop phase margin while clamping | at least 45 | 66.46 | deg | ss_cold | met on the schematic |
| Carrier on to rail within 2% for good | at most 20 | 12.33 | us | ss_cold iload=2m vdd=4.0 | met on the schematic |
| Carrier on to reset released | at most 20 | 15.548 | us | ss_cold iload=2m vdd=4.0 | met on the schematic |
| First reset release after the rail is within 2% for good | at least 0 | 1.9153 | us | ff_hot iload=2m vdd=2.5 | met on the schematic |
| Carrier on to reset released under mismatch, 2.5 V peak, 2 mA | at most 20 | 10.963 | us | tt iload=2m vdd=2.5 sample 3 | met on the schematic |
| No early release under mismatch, 2.5 V peak, 2 mA | at least 0 | 1.3934 | us | tt iload=2m vdd=2.5 sample 9 | met on the schematic |
| Bias current after a slow and a fast supply ramp, over its forced operating value | at least 0.95 | 0.99998 |  | tt | met on the schematic |
| Quiescent current at 2.5 V peak, no load, limiter off | at most 80 | 74.821 | uA | tt iload=0 vdd=2.5 | met on the schematic |
| Real-number model against transistors on the rectified voltage | at most 5 | 4.655 | % | tt | met on the schematic |
| Model against the published cross-coupled case: power, efficiency and both optimum loads | at most 5 | 1.264 | % | tt | met |
| Highest rail from carrier on; it feeds thin-oxide logic | at most 1.32 | 1.2164 | V | ff_hot iload=0 vdd=2.5 | met on the schematic |
| Peak-to-peak of the carrier-cycle mean of vrect over the last 40 cycles, 4.0 V, no load (no sustained envelope oscillation) | at most 20 | 4.6056 | mV | ss_cold iload=0 vdd=4.0 | met on the schematic |
| Highest rst_n from 0.5 us into a 1 us carrier gap at 16 us to the carrier's return, 2.5 V, 2 mA | at most 0.3 | -0.00015224 | V | ff_hot gap_start=16u iload=2m vdd=2.5 | met on the schematic |
| Reset release after the gap, counted from the rail's return through 1.13 V | at least 2 | 2.938 | us | ff_hot gap_start=16u iload=2m vdd=2.5 | met on the schematic |
| Lowest rst_n after the 0.2 to 2 mA step and the release; it must stay released | at least 0.6 | 1.0727 | V | ff_hot vdd=2.5 | met on the schematic |
| Highest rail after the load falls from 2 to 0.2 mA | at most 1.32 | 1.2978 | V | ff_hot vdd=2.5 | met on the schematic |
| Highest rail after the load falls from 2 mA to zero | at most 1.32 | 1.308 | V | ff_hot vdd=2.5 | met on the schematic |
| Highest vrect after the load falls from 2 mA to zero | at most 3.3 | 3.0161 | V | ff_hot vdd=4.0 | met on the schematic |
| Highest rail after the carrier returns from the gap | at most 1.32 | 1.2043 | V | ff_hot gap_start=16u iload=2m vdd=2.5 | met on the schematic |
| Highest rectified node from carrier on at -20 C, 4.0 V peak, no load (first clamp before the limiter's own bias is up) | at most 3.3 | 3.0429 | V | ff_hot first_clamp=1 iload=0 temp=-20 vdd=4.0 | met on the schematic |
| Highest rectified node from carrier on through the return from a 1 us carrier gap at 16 us, 4.0 V peak, no load | at most 3.3 | 3.1299 | V | ff_hot gap_start=16u iload=0 vdd=4.0 | met on the schematic |
| Clamp level under mismatch, 4.0 V behind 36 Ohm; 3.3 V less the 0.16 V by which the front end's vrect peak exceeds this level at ff_hot | at most 3.13 | 2.7989 | V | tt sample 15 | met on the schematic |
| Limiter loop phase margin while clamping, under mismatch | at least 45 | 71.26 | deg | tt sample 12 | met on the schematic |
| Clamp level, 4.0 V behind 36 Ohm; at least the sense divider's own 2.70 V (4.5 times vref), at most 3.13 V as under mismatch | at least 2.7, at most 3.13 | 2.7773 | V | ss_cold | met on the schematic |
| Rail undershoot for the 0.2 to 2 mA step at 85 C, 2.5 V peak | at most 150 | 128.05 | mV | ss_cold temp=85 undershoot_only=1 vdd=2.5 | met on the schematic |
| Largest fall of the rail below its running peak from carrier on to the first release of rst_n | at most 10 | 12.24 | mV | ff_hot iload=2m vdd=2.5 | missed on the schematic |
| Rail deviation from 1.20 V while vrect ramps over 1.7 to 3.3 V at 0.16 V/us and steps by 0.3 V in 10 ns | at most 3 | 0.94558 | % | ss_cold iload=2m | met on the schematic |
| Lowest rst_n over the same line sequence; it must stay released | at least 0.6 | 1.1886 | V | ss_cold iload=2m | met on the schematic |
| Highest overshoot-comparator output on the settled rail before the line ramp, under mismatch; the rail pull-down draws 1.6 uA at 0.45 V at ff_hot | at most 0.2 | 0.056255 | V | tt iload=2m quiet_only=1 sample 12 | met on the schematic |
| Rail deviation from 1.20 V while the coil amplitude steps from 2.5 to 4.0 V and back with 20 ns edges | at most 3 | 5.9354 | % | ss_cold iload=2m | missed on the schematic |
| Lowest rst_n over the same amplitude steps; it must stay released | at least 0.6 | 1.1288 | V | ss_cold iload=2m | met on the schematic |

Two own rows are missed and stay on the pending list with three recorded attempts each (design
notes): the rail after the coil amplitude steps from 4.0 back to 2.5 V at 2 mA (amplitude_rail),
and the carrier ripple on the rail during start-up at ff_hot, 2.5 V, 2 mA (startup_monotonic). Both
come from the 0.9 to 1.0 V of carrier ripple on the 60 pF reservoir. The goals of this step were
an extracted efficiency of 81.9% or more at the worst corner and a vrect peak of 3.2 V or less:
the peak is met, the efficiency is not, because the ripple costs about 8 points.

The crossings of the ranges (tt, ss and ff at both temperature ends, sf and fs, the passives
against the transistors) are not in CI; their record is in `doc/crossings.rst`. In its last run
(the netlists of commit ae89488, every run finished) every row with a figure is met, the undershoot
at 137.7 mV or less. At ss_best_passives (ss, -20 C, best-case passives) rst_n is never released
at 2.5 V and 2 mA, because the reset block's undervoltage replica stays too low to let the delay
start, so the step and frontend rows have no figure there; this is listed in `signoff/pending`.

### Run time

CI must end within 120 minutes on a machine with two cores, so the whole `.ci/run` has a budget of
10,000 CPU seconds (the architecture document, Time); the record of what was tried is in
`doc/sign_off_time.rst`. The CI run at f8465ac on a clean clone with an empty HOME, held to two
cores (`taskset -c 0,1`) and alone on the machine, ended green in 7468 s of wall time (124 minutes)
with 14,624 CPU seconds of user time and 72 s of system time: over CI's 120 minutes and 47% over the
budget. The runs themselves did not grow. With the 800 um pass device a step run takes 90,797 time
points against 90,796 before, and a frontend run 44,174 against 44,444 (single runs outside CI at
tt, -20 C and at ff_hot, 2.5 V, 2 mA). The core configuration, whose circuits did not change, took
294 s against 199 s in the CI run at a477dac (clamp 143 against 91 s, rect 94 against 65 s), so the
machine of the run at f8465ac took about 1.5 times as long for the same runs. The run at a477dac took 5253 s (88 minutes)
and 10,324 CPU seconds. The budget and CI's time are on the pending list, with the frontend, step
and amplitude testbenches, which are over their allowances. The run's own tables give the wall
seconds of each bench's runs from signoff's logs (with one run per core, their CPU seconds):

`signoff/babrect.toml`:

| Bench | Runs | Wall seconds | Longest (wall s) | Longest run |
|---|---|---|---|---|
| frontend | 43 | 9872.7 | 596.3 | ff_hot_iload_0_vdd_2.5 |
| step | 8 | 2547.7 | 439.1 | ss_cold_vdd_4.0 |
| amplitude | 6 | 1100.0 | 230.3 | ss_cold_iload_2m |
| line | 26 | 306.0 | 26.3 | ss_cold_iload_2m |
| model | 1 | 187.7 | 187.7 | tt |
| fault runs | 2 | 168.5 | 157.4 | faults/regulator_divider_short |
| rect | 3 | 69.2 | 23.8 | ss_cold_vdd_2.5 |
| ldo_loop | 6 | 52.7 | 20.5 | ss_cold_iload_2m |
| limiter_loop | 23 | 35.4 | 2.6 | ss_cold |
| bias_start | 3 | 18.4 | 6.8 | ss_cold |
| published | 1 | 2.2 | 2.2 | tt |
| layout, DRC, LVS, extraction | 6 | 2.1 | 1.3 | cells/limiter/extract.log |
| all runs | 128 | 14362.7 | 596.3 | spec/frontend/ff_hot_iload_0_vdd_2.5 |

`signoff/core.toml`:

| Bench | Runs | Wall seconds | Longest (wall s) | Longest run |
|---|---|---|---|---|
| clamp | 3 | 143.0 | 52.4 | ss_cold_vdd_4.0 |
| rect | 3 | 94.2 | 34.0 | tt_vdd_2.5 |
| layout, DRC, LVS, extraction | 9 | 47.1 | 29.2 | drc/back.log |
| limiter_loop | 3 | 6.0 | 2.6 | ss_cold |
| fault runs | 1 | 3.7 | 3.7 | faults/rectifier_gate_via |
| all runs | 19 | 294.0 | 52.4 | spec/clamp/ss_cold_vdd_4.0 |

The CI run at a477dac took 10,088.8 s over all runs of `signoff/babrect.toml` (frontend 6,721, step
1,862, amplitude 895, line 244) and 199.4 s for `signoff/core.toml`.

Everything still open is listed with its reason in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Contents |
|---|---|---|
| rectifier | cells/rectifier.spice | cross-coupled bridge, 150 um sg13_hv_nmos and 240 um sg13_hv_pmos per side |
| limiter | cells/limiter.spice | rhigh sense divider (14 and 4 units of 232 um), OTA against vref with its own bias, 9 pF feedforward switched on by vrect, a 480 um sg13_hv_nmos shunt from each coil terminal to vss, drawn as one common-centroid pair |
| bias | cells/bias.spice | constant-gm reference with start-up and a bias-good flag, 2 uA sinks |
| erramp | cells/erramp.spice | mirror OTA with a PMOS second stage (both referred to vrect), 36 pF Miller capacitor in five plates with a nulling resistor, first-stage hold, overshoot comparator |
| regulator | cells/regulator.spice | 800 um pass PMOS with 1.3 pF from vrect to its gate, gate hold, ready delay resting at vss once ready, soft start, 2:1 divider with Cff, bleed, rail pull-down |
| por | cells/por.spice | rppd divider with hysteresis, comparator, vrect undervoltage path filtered against the carrier ripple, RC delay, Schmitt output on vout |
| babrect | cells/babrect.spice | top level: the blocks, the reservoir and the output capacitor |

`cells/capacitor_arrays.spice` is generated by `scripts/capacitor_arrays.py`: the reservoir is 8
cap_cmim plates of 70 x 70 um and the output capacitor 125 plates of 73 x 73 um, every plate under
the kit's largest MIM plate (75 x 75 um).
Design notes are in `doc/design_notes.rst`, the review of the plan in `doc/design_review.rst`, the
bridge size sweep in `doc/bridge_sweep.rst`, the drawn core in `doc/layout.rst` and the runs at the
crossings of the ranges in `doc/crossings.rst`.

## Layout

The rectifier and the limiter are drawn by one KLayout script over the kit's PCells,
`layout/draw_core.py`; the other blocks, the reservoir and the output capacitor stay schematic.
`make layout` writes `build/gds/rectifier.gds` and `build/gds/limiter.gds`, and `make extracted`
extracts both with Magic (capacitance only) and folds the gate stripes back into devices and each
resistor of more than eight bars into eight sections (`scripts/fold_stripes.py`). Both
configurations in `signoff/` simulate that folded extraction.
The limiter's shunt pair, one device from each coil terminal to vss, is one row of two-finger
units ordered A B B A in its own substrate-tie ring, so both devices share one centroid.
The pictures beside the script come from `make layout-pictures`.

![rectifier](layout/rectifier.png) ![limiter](layout/limiter.png)

## Model

A real-number SystemVerilog model of the rectifier, the limiter and the regulator (`model/`, one
module per block and the top `babrect_model`) serves the chip's simulations on the carrier's
envelope: the coil's open-circuit amplitude in, VRECT and VOUT out. The bridge follows Table II
and the Y-parameter form of the analytical rectifier study, with two source closures (the stiff
source of the paper and the series-tuned coil, which feeds the bridge with a sinusoidal current).
The model testbench (`scripts/model_bench.py`, bench `model`) takes every figure from DC sweeps of
the bridge's own devices, from the limiter and regulator testbenches and from a no-load rect run
at 2.5 V (the series-tuned closure's ratio k_open) at the corner, runs the model, and compares
VRECT with the rect and clamp testbenches at four points. The published
testbench runs the model on the paper's case. Equations, parameters and results are in
`doc/model.rst`; `make model` runs the model's own testbench in Icarus and under Verilator.

## Running

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`, Python 3, make,
KLayout's Python module (`$PYTHON_EXE`, or the `klayout` package from PyPI), Magic and Netgen,
Icarus Verilog and Verilator (with a C++ compiler) for the model, and
the sign-off command `signoff`, which judges every row of the specification, DRC, LVS and the
extraction. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means
that everything that failed is on the pending list, which is not a sign-off.

    make layout       # draw the rectifier and the limiter into build/gds/
    make extracted    # extract both and fold their stripes and resistor bars into build/folded/
    make frontend     # one whole-front-end run at typical (3.0 V peak, 1 mA) on the extracted core
    make mim          # MIM area of the whole IP from the netlists, against the budget
    make rules        # our own measure of LU.b and the wide-metal spacing on the drawn cells
    make model        # the model's testbench in Icarus, then built and run under Verilator
    .ci/run           # the tests: own unit tests, MIM count, rule measure, model, then signoff run on every configuration

`make frontend` runs the front end from carrier on until 3.2 us after the release of rst_n, with the
sign-off decks' 0.35 ns step ceiling, and prints its figures. It ends with exit 0 when the rail
settles within 2% and rst_n is released, and with a non-zero exit otherwise. On a clean clone of
commit f8465ac with an empty HOME, alone on an otherwise idle 8-core machine, it took 174 s of wall
time and 176 s of CPU (user and system), building the extracted core included, over the 2-minute
aim, which is on the pending list. It ended with exit 0 and printed (schematic leaves with the
extracted rectifier and limiter):

    frontend_point tt iload=1m vdd=3.0: rail_v=1.1983, rail_dev_pct=0.39449, ...
    Not a sign-off. Schematic of sg13g2_inv_1, regulator, bias, erramp, por; runs in build/frontend/spec
    python3 scripts/frontend_summary.py build/frontend frontend_point
    tt_iload_1m_vdd_3.0:
      settled rail, mean of the last 40 carrier cycles                   1.1983 V
      largest rail deviation from 1.20 V there, ripple included            0.39 %
      highest rail from carrier on                                       1.2012 V
      highest rectified node from carrier on                             2.7549 V
      lowest rectified node over the settled window                      1.6877 V
      rectified node, peak to peak over the settled window               1016.9 mV
      peak to peak of its carrier-cycle mean                                0.1 mV
      carrier on to rail within 2% for good                                8.42 us
      carrier on to reset released                                        11.00 us
      first release after the rail is within 2%                            2.57 us
      largest rail dip below its running peak before the release            5.0 mV

`.ci/run` calls `make test`, which runs `python3 -m unittest discover -s tests`, the MIM count
(its last line is printed in CI and it fails on a plate over 75 x 75 um), the rule measure, the
model's testbench and then `signoff run` on each configuration in `signoff/` (`signoff/core.toml`
for the drawn leaves, `signoff/babrect.toml` for every row).

Each configuration plants its faults in a copy of the project, and each must fail its check:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/rectifier_gate_via.patch` | the via that joins a bridge gate strap to coil_p is left out of the layout script | LVS, `signoff/core.toml` |
| `tests/faults/regulator_divider_short.patch` | the lower resistor of the regulator's feedback divider is 518 um long where 576 um is meant, so the rail sits near 1.267 V | line_rail, `signoff/babrect.toml` |
| `tests/faults/limiter_divider_bottom_long.patch` | the bottom resistor of the limiter's sense divider is 1020 um long in the layout script and the netlist, where 928 um is meant; it is rebuilt by `make extracted` | clamp_level, `signoff/babrect.toml` |

The regulator's divider slip holds the rail near 1.267 V: in the fault run of `signoff run
signoff/babrect.toml --only faults` on a clone of commit 146ca7e, the patched line testbench gave
5.9 to 6.4% at every corner and load against the row's 3%. That run was ended before its own clean
pass, which the CI run repeats. The Miller capacitor returned to vss, the circuit fault before it,
broke the loop so far at tt and ss_cold that the line testbench could not measure, and signoff does
not count a testbench without a figure as a catch.

The divider slip lowers the clamp by about 0.19 V, and with it a figure of the model: on a clone
of commit bc74709 with the patch applied and rebuilt by `make extracted`,
`signoff sim signoff/babrect.toml model --corner tt` gave v_clamp 2.586 V and a model VRECT of
2.588 V at 4.0 V open, against 2.776 V and 2.777 V without it (extracted rectifier and limiter). babrect has no logic, so it has no logic fault, no
synthesis and no OpenROAD flow.

Longer runs are make targets whose results are recorded in `doc/`:

    make bridge-sweep    # rect testbench over bridge width at typical (doc/bridge_sweep.rst)
    make efficiency-map  # model over load and amplitude, with transistor points (doc/efficiency_map.rst)
    make optimum-load    # model's optimum loads, each checked on the transistors (doc/optimum_load.rst)
    make datasheet-plots # the datasheet's plots from runs at typical (doc/plots/)
    make crossings       # each block's shortest testbench at the crossings of the ranges (doc/crossings.rst)
    make convergence     # each testbench at tt again at half its step ceiling and at a tenth of reltol (doc/convergence.rst)
