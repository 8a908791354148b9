Real-number model
=================

The real-number model stands in for babrect in the chip's simulations. It works on the carrier's
envelope, so the carrier itself never appears: its input is the coil's open-circuit amplitude, and
its outputs are VRECT and VOUT as reals. It is written in SystemVerilog, one module per block,
and runs in Icarus (``iverilog -g2012``) and under Verilator.

==========================  ===========================================================
File                        Contents
==========================  ===========================================================
model/bridge_equations.sv   Table II, the Y parameters and the current-fed closure
model/model_parameters.sv   reads the block figures from the parameter file
model/rectifier_model.sv    the bridge as a source behind the envelope inductance
model/limiter_model.sv      the shunt limiter as a clamp line
model/regulator_model.sv    rail, dropout and quiescent draw
model/babrect_model.sv      top: reservoir, envelope inductance and the three blocks
==========================  ===========================================================

Ports of babrect_model
----------------------

==========  =========  ========================================================================
Port        Direction  Description
==========  =========  ========================================================================
v_oc        input      coil open-circuit amplitude (V)
r_load      input      resistor on vrect (Ohm), a test load; 0 leaves it out
i_load      input      load on vout (A); constant above 0.6 V, resistive below
reset       input      empties the coil and the reservoir
v_rect      output     rectified node (V)
v_out       output     rail (V)
i_rect      output     envelope current out of the bridge (A)
power_in    output     power into the bridge's terminals (W)
power_out   output     power out of vrect, the bridge's own leakage excluded (W)
==========  =========  ========================================================================

Parameters select the closure (``CURRENT_FED``, 1 for the series-tuned coil), the blocks present
(``WITH_LIMITER``, ``WITH_REGULATOR``) and the time step (``STEP``, 1 ns). The block figures come
from a parameter file named by the plusarg ``+model_params=FILE``. A missing file, figure or
number stops the simulation with ``$fatal``.

Bridge
------

The bridge follows the analytical load model of the cross-coupled rectifier (Analytical Study of
Rectifier Circuit for Wireless Power Transfer Systems, Section 2). With the switching angle
wt1 = asin(V_TH / V_IN) of the cross-coupled row of Table I, Table II gives

- r'ON = r_p,ON || r_p,OFF + r_n,ON || r_n,OFF and r'OFF = (r_p,OFF + r_n,OFF) / 2
- alpha = (r_p,OFF r_n,OFF - r_p,ON r_n,ON) / ((r_p,ON + r_p,OFF)(r_n,ON + r_n,OFF))
- phi = pi - (1 - r'ON / r'OFF) 2 wt1
- beta = (r_p,ON + r_n,OFF)(r_n,ON + r_p,OFF) / ((r_p,ON + r_p,OFF)(r_n,ON + r_n,OFF))
  (pi - 2 wt1 + sin 2 wt1) + r'ON / (r_p,OFF || r_n,OFF) (2 wt1 - sin 2 wt1)
- V_OUT = 2 alpha V_IN cos wt1 / (phi + pi r'ON / R_L), P_IN = V_IN^2 / (2 pi r'ON)
  (beta - 8 alpha^2 cos^2 wt1 / (phi + pi r'ON / R_L)) and P_OUT = V_OUT^2 / R_L
- the maximum output power alpha^2 V_IN^2 cos^2 wt1 / (pi phi r'ON) at R_OUT = pi r'ON / phi,
  and the maximum efficiency with its load as printed in Table II

The printed beta has lost its factors. The form above is the one that reproduces the published
case, which the model's testbench checks (59.9 uW at 3.07 kOhm and 74.2% at 20.7 kOhm). In the
Y-parameter form, I_IN = (beta V_IN - 4 alpha cos wt1 V_OUT) / (2 pi r'ON), so that
P_IN = V_IN I_IN, and the output port is a source of 2 alpha cos wt1 V_IN / phi behind R_OUT.

Table II assumes a stiff sine at the terminals. Our bridge is fed through a series-tuned coil,
which passes only the carrier, so the model has two closures.

- Stiff source. The coil's resistance carries the carrier current 2 I_IN, so
  V_IN = Voc - 2 R_coil I_IN, solved by iteration, and the reservoir sees the Y form's output
  source. This closure is the published model. It is checked on the published case and drawn
  beside the transistors in the efficiency map.
- Series-tuned coil. The coil current I1 is sinusoidal and the terminals are square, so
  Voc = I1 (R_coil + r'ON) + (4/pi) VRECT and I_OUT = (2/pi) I1. An ideal bridge would then give
  (pi/4) Voc with no load. The model takes that ratio from the transistors instead, as k_open
  (see Parameters), so that

  VRECT = k_open Voc - (pi^2/8) (R_coil + r'ON) I_OUT.

  The off devices add a conductance 1 / (r_p,OFF || r_n,OFF) across VRECT, and the terminal power
  is VRECT I_OUT + (pi^2/8) r'ON I_OUT^2. This closure is the model's default.

The measured ratio is needed because the 58.9 pF reservoir is far from a flat vrect. With no load
at 2.5 V and tt the rect testbench gives 1.906 V (k_open 0.762, 3% under pi/4). The conducting
devices pass current both ways, so a coil current of several mA peak flows into the reservoir and
back out within each half cycle. vrect swings by 0.90 V peak to peak, and the terminals take
0.76 mW with no load. The ideal closure has no term for either.

In both closures the reservoir sees the source through the envelope inductance (pi^2/4) L
(2.47 uH for the 1.0 uH coil), which rings with the 58.9 pF reservoir near 13 MHz and gives the
start-up peak. The top integrates the inductance and the reservoir by backward Euler, with each
load linearised at the last step, so the clamp's fraction of an ohm stays stable at 1 ns. With the
0.5 nF reservoir of the model's own testbench, the first peak of a carrier step at this step is
about 1.5% below the exact one (numerical damping).

The ON resistances depend on the gate drive. Each conducting device's gate is the other terminal,
which stands beyond one rail by the other device's drop, and the device conducts from its drain,
which stands beyond the other rail by its own drop. The model therefore takes the gate drive as
VRECT plus I_OUT times r'ON, solved by iteration. The OFF resistances are taken at a drain voltage
of VRECT. The threshold sets the switching angle of the stiff closure only.

Limiter and regulator
---------------------

The limiter draws nothing below its clamp level and (V - v_clamp) / r_clamp above it. The
regulator holds the rail v_rail while VRECT allows, and otherwise follows VRECT less a pass
resistance of v_dropout / 2 mA times the load. It draws its quiescent current i_quiescent from
VRECT, together with the load. The reset is not modelled.

Parameters
----------

The model testbench (bench ``model`` of ``signoff/babrect.toml``, ``scripts/model_bench.py``) takes
every figure from simulations that it runs itself at the corner that signoff sets, through the
header and netlist that signoff hands it. Its cell list holds the rectifier, the limiter and the
blocks of the regulator testbench, so the rectifier and the limiter are simulated from their
extracted layout.

================  ===========================================================  ======================
Figure            Measured as                                                  Testbench
================  ===========================================================  ======================
r_n_on, r_p_on    50 mV over the device current, gate drive 1.0 to 3.5 V       model_bridge.sp
r_n_off, r_p_off  drain voltage over the off current, 0.5 to 3.5 V             model_bridge.sp
v_th              the higher of the two thresholds, linear extrapolation at    model_bridge.sp
                  the peak transconductance at 50 mV
v_clamp, r_clamp  straight line through the clamp at 2 and 20 mA of shunt      model_limiter.sp
                  current, the source swept behind 36 Ohm
v_rail            mean rail at 2.5 V, no load                                  model_regulator.sp
i_quiescent       mean current from vrect at 2.5 V, no load (bias block,       model_regulator.sp
                  amplifier, regulator, reset and the limiter's bias sink)
v_dropout         vrect less vout where the rail at 2 mA has fallen by 1%,     model_regulator.sp
                  vrect falling at 25 mV/us
k_open            VRECT over Voc at 2.5 V with 1 GOhm on vrect, mean of the    rect.sp
                  last 10 carrier cycles of 4 us
r_coil, l_coil    the source model's coil (1.0 uH, Q of 20 at 13.56 MHz)       benches/coil.inc
c_reservoir       typical capacitance of the reservoir array, 8 cap_cmim       capacitor_arrays.spice
                  plates of 70 x 70 um (58.9 pF), by ``scripts/mim_count.py``
================  ===========================================================  ======================

The bridge testbench holds four copies of the rectifier, each biased so that one device carries
the current of one ammeter while every other device has no voltage across it or a return of its
own. No figure is typed in from a run, and none is fitted at a point where the model is compared.

The no-load run for k_open is made at 2.5 V, which none of the compared points uses, since both
2.5 V points carry a resistor. The rect testbench always has a resistor on vrect, so 1 GOhm
stands for an open output. It carries 2 nA, which leaves the closure's load term below 1 uV, so
the measured ratio is the closure's open-circuit term itself. A light load would put its own
drop into the ratio, and the model would then count that drop a second time in its load term.
The limiter's bias sink and the bias block stay on vrect in this run, as they do at the compared
points. The model testbench stops if the run fails or if k_open lies outside 0.6 to 0.8.

Agreement with the transistors
------------------------------

The model testbench compares VRECT at four points with the transistors at the same corner. The
resistive points come from the rect testbench (coil, bridge, reservoir, resistor, and the limiter
with the bias block), against the model's bridge alone. vrect stays below the clamp level there
(2.70 V at its highest, at 3.0 V and tt). The open point at 4.0 V comes from the clamp testbench
(coil, bridge, reservoir, limiter and bias block), against the model with its limiter. The
testbench prints vrect_err_pct, the largest magnitude of the four errors, which the specification
holds to 5% at typical.

The reservoir is the 58.9 pF array. With the ideal ratio pi/4 in the series-tuned closure, the
model testbench at tt missed the row by 8.39%. With k_open the row holds at tt with 4.65%. The
table comes from ``signoff sim signoff/babrect.toml model --corner CORNER --samples 0`` on commit
e04bd19 (pi/4) and on commit 3273b4f (k_open). The transistor side is the folded extraction of the
drawn rectifier and limiter (``make extracted``), with the bias block from its schematic in the
clamp testbench. With the earlier 0.5 nF reservoir, pi/4 had agreed within 1.14% at tt (CI run at
commit 60dafcf).

========  ======  ==============  =========  ===============  ========
Corner    ratio   Point           model (V)  transistors (V)  error
========  ======  ==============  =========  ===============  ========
tt        pi/4    2.5 V, 1 kOhm   1.8509     1.7486           +5.85%
tt        pi/4    2.5 V, 330 Ohm  1.6509     1.5231           +8.39%
tt        pi/4    3.0 V, 1 kOhm   2.2406     2.1035           +6.52%
tt        pi/4    4.0 V, open     2.7775     2.7931           -0.56%
tt        0.7623  2.5 V, 1 kOhm   1.7933     1.7486           +2.56%
tt        0.7623  2.5 V, 330 Ohm  1.5940     1.5231           +4.65%
tt        0.7623  3.0 V, 1 kOhm   2.1720     2.1035           +3.26%
tt        0.7623  4.0 V, open     2.7771     2.7931           -0.57%
ss_cold   0.7712  2.5 V, 1 kOhm   1.8131     1.7682           +2.54%
ss_cold   0.7712  2.5 V, 330 Ohm  1.6096     1.5283           +5.32%
ss_cold   0.7712  3.0 V, 1 kOhm   2.1940     2.1243           +3.28%
ss_cold   0.7712  4.0 V, open     2.7725     2.7972           -0.88%
ff_hot    0.7488  2.5 V, 1 kOhm   1.7588     1.7269           +1.84%
ff_hot    0.7488  2.5 V, 330 Ohm  1.5589     1.5161           +2.82%
ff_hot    0.7488  3.0 V, 1 kOhm   2.1315     2.0849           +2.24%
ff_hot    0.7488  4.0 V, open     2.7795     2.7555           +0.87%
========  ======  ==============  =========  ===============  ========

The specification judges the row at tt only. At ss_cold the 330 Ohm point is 5.32% high. The
remaining error grows with the load current. In the tt runs the transistors' source resistance at
2.5 V, (k_open Voc - VRECT) / I_OUT, is 90 Ohm into 1 kOhm and 83 Ohm into 330 Ohm, where the
model's (pi^2/8) (R_coil + r'ON) is 63 and 65 Ohm. The ripple on vrect at the three resistive
points is 1.0 to 1.1 V peak to peak, little more than the 0.90 V with no load. We have not yet
found what adds the missing 18 to 27 Ohm.

At 4.0 V the transistors sit 17 mV above the limiter's DC clamp line at tt. In the clamp
testbench vrect carries a ripple at twice the carrier, which the DC sweep does not, and we have
not separated its share. The tt run of the model testbench on the 800 um pass device (``signoff
sim signoff/babrect.toml model --corner tt`` on the netlists of commit ae89488) gave v_th 0.672 V
(NMOS) and 0.633 V (PMOS), v_clamp 2.775 V with r_clamp 0.20 Ohm, v_rail 1.1995 V, v_dropout
0.152 V and i_quiescent 81.8 uA. That draw is taken at a DC vrect of 2.5 V. It is not the
quiescent row of the specification, which the front-end testbench measures from the carrier at
2.5 V peak, where vrect is near 1.94 V (rect testbench into 33 kOhm, efficiency map record), and
the model holds it constant at every vrect.

Efficiency
----------

Except where the 60 pF reservoir is named, the figures of this section come from the records of
``make efficiency-map`` and ``make optimum-load``, which were made on the 0.5 nF reservoir and have
not been made again on the 60 pF one. On the 60 pF reservoir the model testbench gives 94.6% on the
model against 75.8% on the transistors at 2.5 V into 1 kOhm (tt, the run named above).

The model's efficiency is far from the transistors' away from the heavy loads. At 2.5 V into
1 kOhm the series-tuned closure gave about 95% against 83% on the transistors. The closure counts
only the conduction loss of the carrier current in r'ON and the off devices' leakage. The
transistors also lose a share that does not depend on the load (about 0.6 mW at 2.5 V, the
terminal power left at 100 kOhm). At each commutation the coil's inductance rings with the terminal
capacitance and flips the crossed pairs back for part of the cycle, so the reservoir discharges
into the coil (design notes, Rectifier), and the terminal and gate capacitances of the bridge are
charged each half cycle. The model has neither. That loss is why the transistors' efficiency peaks
near 1 kOhm and falls to a few percent at 100 kOhm, where the model gives nearly 100%. The stiff
closure errs the other way: a voltage-fed bridge conducts backwards whenever the input lies
between V_TH and VRECT, which the coil's 230 Ohm at the third harmonic prevents, so at 2.5 V it
gave 36 to 54% from 100 Ohm to 1 kOhm where the transistors gave 61 to 83%.

The optimum loads follow from the same closures. The series-tuned closure puts the power optimum
at its source resistance, (pi^2/8) (R_coil + r'ON), which the search finds at 51 to 83 Ohm over
2.5 to 4.0 V, and there the transistors delivered within 6% of the model's power. That has not
been checked on the 60 pF reservoir. There the model's VRECT at 4.0 V into 100 Ohm is 4.3% above
the transistors' (datasheet, Efficiency and optimum loads), so its power is about 9% high. The
efficiency optimum lies near the geometric mean of (pi^2/8) r'ON and the off resistance, beyond
the 1 MOhm end of the search, where the transistors convert less than 1%. The record of ``make
optimum-load`` checks each optimum once on the transistors.

Tests
-----

``make model`` runs the model's testbench (tests/model_tb.sv) in Icarus, then builds it under
Verilator with -Wall and runs it again. The testbench checks the published case and its optimum
loads, both closures at the points worked by hand, the envelope runs of the bridge alone, with
the limiter and with the regulator, and the first peak of a carrier step. Its parameter file sets
k_open to 0.75, so every current-fed check would fail with the ideal pi/4. It fails on a wrong
figure and on a non-finite output. The unit tests (tests/test_model.py) run it on two planted bugs
(the current-fed closure at (pi/2) Voc in place of k_open Voc, and a rail of 0/0), on k_open set
to pi/4 or outside 0 to 1, on a missing parameter file and on a missing, garbled or unordered
figure, and lint every module under Verilator with -Wall. tests/test_model_bench.py checks the
testbench's measurements on records with known answers, k_open among them, and its failure on a
missing, garbled or unsettled record and on a ratio out of range.

The published case is a bench of its own (``published``). It runs the model's load search on the
case of Table III (1 V, 0.59 V threshold, 980 and 860 Ohm ON, 3.1 and 3.0 MOhm OFF) and prints
err_pct, the largest error against Table IV's calculated figures (60 uW at 3.1 kOhm and 74% at
21 kOhm). In the CI run at commit 60dafcf the model gave 59.93 uW at 3.073 kOhm and 74.18% at
20.73 kOhm, 1.26% at worst, and the difference is the paper's rounding.
