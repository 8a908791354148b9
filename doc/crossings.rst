Crossings of the ranges
=======================

The locked corners are tt (3.0 V, 27 C), ss_cold (ss, 2.5 V, -20 C, worst-case passives) and ff_hot
(ff, 4.0 V, 85 C, best-case passives). ``make crossings`` runs each block's shortest testbench once
where the specification's ranges cross in other ways, through ``crossings/babrect_crossings.toml``
(``signoff run ... --only spec``). That configuration lives outside ``signoff/``, so CI does not run
it. It carries the specification's limits for the rows that these testbenches print and our own
line rows. The rectifier and the limiter are simulated from their extracted layout (stripes
folded, as in sign-off), the other blocks from their schematics with estimated wire loads. No
mismatch runs here; the mismatch rows are in ``signoff/babrect.toml``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature (C)
     - Passives
     - Corner amplitude (V)
   * - tt_cold, tt_hot
     - tt
     - -20, 85
     - typical
     - 3.0
   * - ss_hot
     - ss
     - 85
     - worst case
     - 2.5
   * - ff_cold
     - ff
     - -20
     - best case
     - 4.0
   * - sf_cold, sf_hot
     - sf
     - -20, 85
     - typical
     - 3.0
   * - fs_cold, fs_hot
     - fs
     - -20, 85
     - typical
     - 3.0
   * - ff_hot_low
     - ff
     - 85
     - best case
     - 2.5
   * - ss_best_passives
     - ss
     - -20
     - best case
     - 2.5
   * - ff_worst_passives
     - ff
     - 85
     - worst case
     - 4.0

The rows fix their own amplitude where it matters (efficiency, undershoot, release and the whole
front end at 2.5 V, the clamp at 4.0 V). The loop, line and bias testbenches drive their blocks
from their own sources, so the amplitude is no condition for them.

Testbenches and figures
-----------------------

- rect: efficiency at 2.5 V into 1 kOhm and the reservoir.
- clamp: highest vrect from carrier on at 4.0 V, no load (bridge, reservoir, limiter, bias).
- limiter_loop: limiter margin while clamping, the worse of the 36 Ohm and the 40 Ohm source.
- bias_start: bias current after a slow and a fast supply ramp over its forced value.
- ldo_loop: regulator margin, the worst of vrect at 1.70 and 3.3 V, at no load and 2 mA.
- line: rail deviation and lowest rst_n over the vrect ramps and steps, the worse of 0 and 2 mA.
- step: undershoot for the 0.2 to 2 mA step and the peak after the release to 0.2 mA, 2.5 V.
- frontend: the whole front end at 2.5 V and 2 mA: rail deviation, start-up times, release
  margin and rail peak.

Record
------

Run: ``make crossings JOBS=8`` on 2026-12-27 on the netlists and testbenches of commit ae89488
(800 um pass device with a 1.3 pF tracking capacitor), alone on the machine (18 minutes). Every run
finished; none was stopped by a time-out. It ended SIGNOFF FAIL for one reason. At
ss_best_passives (ss, -20 C, best-case passives), at 2.5 V and 2 mA, rst_n is never released: the
frontend run reached its 21 us end and the step run its 37 us end with the reset held, so the
frontend and step rows there have no figure ("no figure" below), and signoff reports those rows as
not measured at every crossing. Everything else meets its row, the undershoot at 137.7 mV or less
(fs_cold the highest, tt_cold 128.0 mV). Each cell is the worst figure at that corner, printed by
``scripts/crossings_table.py build/crossings/spec`` from the run's ``spec/values.csv`` and, for the
step and frontend testbenches, from each run's printed figures.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - Limit
     - tt_cold
     - tt_hot
     - ss_hot
     - ff_cold
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_low
     - ss_best_passives
     - ff_worst_passives
   * - Efficiency (%)
     - at least 60
     - 76.58
     - 74.59
     - 74.4
     - 73.43
     - 77.54
     - 75.17
     - 75.54
     - 73.92
     - 72.51
     - 74.46
     - 77.3
   * - vrect peak, clamp testbench (V)
     - at most 3.3
     - 3.035
     - 3.079
     - 3.065
     - 3.056
     - 3.038
     - 3.083
     - 3.032
     - 3.077
     - 3.102
     - 3.118
     - 3.06
   * - Limiter margin (deg)
     - at least 45
     - 76.03
     - 70.27
     - 62.16
     - 81.07
     - 71.37
     - 65.61
     - 79.34
     - 74.07
     - 76.07
     - 64.92
     - 77.29
   * - Bias start ratio
     - at least 0.95
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Regulator margin (deg)
     - at least 45
     - 46.64
     - 47.57
     - 47.44
     - 47.06
     - 46.01
     - 47.81
     - 47.27
     - 47.37
     - 47.69
     - 50.63
     - 49.33
   * - Line deviation (%)
     - at most 3
     - 0.926
     - 0.8525
     - 0.8595
     - 0.9109
     - 0.9089
     - 0.8372
     - 0.9443
     - 0.8687
     - 0.8462
     - 0.9422
     - 0.8378
   * - Line, lowest rst_n (V)
     - at least 0.6
     - 1.189
     - 1.19
     - 1.19
     - 1.189
     - 1.189
     - 1.19
     - 1.189
     - 1.19
     - 1.19
     - 1.189
     - 1.19
   * - Undershoot (mV)
     - at most 150
     - 128
     - 125.9
     - 128
     - 125.1
     - 119.2
     - 122.3
     - 137.7
     - 130.8
     - 126.3
     - no figure
     - 113.7
   * - Release peak (V)
     - at most 1.32
     - 1.274
     - 1.297
     - 1.296
     - 1.276
     - 1.274
     - 1.296
     - 1.275
     - 1.299
     - 1.298
     - no figure
     - 1.288
   * - Rail deviation, frontend (%)
     - at most 3
     - 0.7827
     - 0.5928
     - 0.4907
     - 0.8738
     - 0.7532
     - 0.5941
     - 0.8227
     - 0.5914
     - 0.7154
     - no figure
     - 0.5313
   * - Carrier on to rail within 2% (us)
     - at most 20
     - 9.087
     - 6.948
     - 8.904
     - 6.653
     - 8.68
     - 7.094
     - 9.345
     - 7.096
     - 5.177
     - no figure
     - 9.679
   * - Carrier on to reset released (us)
     - at most 20
     - 11.41
     - 9.371
     - 11.98
     - 8.501
     - 11.16
     - 9.626
     - 11.51
     - 9.427
     - 7.092
     - no figure
     - 12.4
   * - Release after the rail is within 2% (us)
     - at least 0
     - 2.32
     - 2.423
     - 3.075
     - 1.848
     - 2.477
     - 2.532
     - 2.16
     - 2.33
     - 1.915
     - no figure
     - 2.726
   * - Highest rail from carrier on (V)
     - at most 1.32
     - 1.202
     - 1.203
     - 1.202
     - 1.204
     - 1.203
     - 1.203
     - 1.201
     - 1.203
     - 1.204
     - no figure
     - 1.202

At ss_best_passives the rail itself settles in this run: 1.194 V from 8 us on, its ripple down to
1.183 V, vrect between 1.249 and 2.264 V (mean 1.58 V). The same frontend point on commit a477dac
(600 um pass device), taken to 14 us outside CI with the reset block's inner nodes saved, shows why
rst_n stays low: the comparator's output cmp
rises once the rail passes its trip (1.26 to 2.2 V from 7 us on), but vrect_ok, the undervoltage
replica's output, sits at 0.58 to 0.61 V, and the hold node is pulled down only while both are
high through a stack of two sg13_hv_nmos devices. With vrect_ok at 0.6 V the stack does not pull
hold down at ss and -20 C, so hold stays at the rail (1.17 V) and the delay never starts. vrect_ok
is the replica's current into its rhigh load, which the best-case passives make smaller. Its level
at the other corners was not saved. This is on the pending list; the reset block and the trough
of vrect are the rail side's next steps.

Record on the 60 pF reservoir
-----------------------------

Run: ``make crossings JOBS=4`` on 2026-12-25 on a clone of commit 5fd6d8f (60 pF reservoir, shunt
pair on the coil terminals, 2 pF from vrect to the pass gate, nulling resistor of 60 um), at nice
10 beside a CI run. It ended SIGNOFF FAIL: every figure that it measured at the rect, clamp,
limiter_loop, bias_start, ldo_loop and line testbenches meets its row, but four of the nine
frontend runs and one step run were stopped by signoff after 30 minutes, because the CI run took
the cores, and three undershoot figures miss. Each cell is the worst figure at that corner; "timed
out" marks a run that gave no figure. The step and frontend figures are read from each run's
printed figures, since signoff drops a row with a run that gave no value. At that commit the step
came at 14 us; the rail had settled before it at every corner that finished (1.1977 V or more),
so those figures stand.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - Limit
     - ss_hot
     - ff_cold
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_low
     - ss_best_passives
     - ff_worst_passives
   * - Efficiency (%)
     - at least 60
     - 74.39
     - 73.45
     - 77.55
     - 75.17
     - 75.55
     - 73.92
     - 72.52
     - 74.46
     - 77.29
   * - vrect peak, clamp testbench (V)
     - at most 3.3
     - 3.067
     - 3.058
     - 3.041
     - 3.085
     - 3.034
     - 3.079
     - 3.105
     - 3.102
     - 3.062
   * - Limiter margin (deg)
     - at least 45
     - 62.17
     - 81.06
     - 71.39
     - 65.63
     - 79.34
     - 74.07
     - 76.06
     - 64.96
     - 77.28
   * - Bias start ratio
     - at least 0.95
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Regulator margin (deg)
     - at least 45
     - 46.96
     - 48.87
     - 47.46
     - 47.33
     - 48.62
     - 46.87
     - 47.2
     - 52.17
     - 48.87
   * - Line deviation (%)
     - at most 3
     - 0.8723
     - 0.8922
     - 0.8962
     - 0.8481
     - 0.9371
     - 0.8831
     - 0.8578
     - 0.9436
     - 0.841
   * - Line, lowest rst_n (V)
     - at least 0.6
     - 1.19
     - 1.189
     - 1.189
     - 1.19
     - 1.189
     - 1.189
     - 1.19
     - 1.189
     - 1.19
   * - Undershoot (mV)
     - at most 150
     - 143.3
     - 150.4
     - 141
     - 137.2
     - 161
     - 147.9
     - 142.2
     - 211.1
     - timed out
   * - Release peak (V)
     - at most 1.32
     - 1.299
     - 1.281
     - 1.279
     - 1.301
     - 1.281
     - 1.302
     - 1.303
     - 1.289
     - timed out
   * - Rail deviation, 2.5 V, 2 mA (%)
     - at most 3
     - timed out
     - timed out
     - timed out
     - 0.4899
     - 0.6655
     - 0.4739
     - 0.6274
     - timed out
     - 0.3333
   * - Rail within 2% (us)
     - at most 20
     - timed out
     - timed out
     - timed out
     - 7.169
     - 9.454
     - 7.205
     - 5.251
     - timed out
     - 9.787
   * - Reset released (us)
     - at most 20
     - timed out
     - timed out
     - timed out
     - 9.734
     - 11.6
     - 9.537
     - 7.173
     - timed out
     - 12.53
   * - Release margin (us)
     - at least 0
     - timed out
     - timed out
     - timed out
     - 2.565
     - 2.145
     - 2.331
     - 1.922
     - timed out
     - 2.743
   * - Rail peak (V)
     - at most 1.32
     - timed out
     - timed out
     - timed out
     - 1.203
     - 1.201
     - 1.202
     - 1.204
     - timed out
     - 1.201

Misses at the crossings, listed in ``signoff/pending`` and not mended yet:

- Undershoot for the 0.2 to 2 mA step: 150.4 mV at ff_cold, 161 mV at fs_cold and 211.1 mV at
  ss_best_passives (limit 150 mV). The nulling resistor was cut to 60 um to pay for the pass gate's
  tracking capacitor, which lowered the proportional gain, and cold corners with fast passives lose
  the most. The regulator's fast path in the next step is the remedy.
- The regulator margin is 46.9 to 52.2 degrees, met, but thin at ss_hot and fs_hot.
- The frontend rows at ss_hot, ff_cold, sf_cold and ss_best_passives, and the step rows at
  ff_worst_passives, have no figure from this run.

One point on the changed decks
------------------------------

The testbenches' run timer, step ceilings and merged step sequence changed the decks after the
record above, on the same circuit. To show that ``make crossings`` still runs on them, each of its
eight benches was run at one crossing, ff_cold (ff, 4.0 V, -20 C), with ``signoff sim
crossings/babrect_crossings.toml BENCH --corner ff_cold``, alone on the machine with the decks of
commit b5c079b (one to two runs at once; the later change to the runs at no load touches none of
these points), on the schematic leaves with the extracted rectifier and limiter. Every run finished;
none was stopped by a time-out.

==============  =================================================  ======================  ========
Bench           Row and figure                                     Limit                   Run s
==============  =================================================  ======================  ========
rect            efficiency 73.45%                                  at least 60%            31
clamp           clamp 3.058 V                                      at most 3.3 V           under 5
limiter_loop    limiter_phase_margin 81.06 deg                     at least 45 deg         3
bias_start      bias_startup 0.99999                               at least 0.95           under 5
ldo_loop        loop_phase_margin 48.87 deg (2 mA)                 at least 45 deg         3 each
line            line_rail 0.8896% and line_reset 1.1893 V (2 mA)   3% / at least 0.6 V     28, 29
step            undershoot 150.44 mV, missed                       at most 150 mV          456
step            release_overshoot 1.2805 V                         at most 1.32 V
frontend        rail 0.799%, startup_rail 6.73 us, startup_reset   3%, 20 us, 20 us,       205
                8.59 us, no_early_release 1.86 us, vout_peak       at least 0, 1.32 V
                1.2035 V (2.5 V, 2 mA)
==============  =================================================  ======================  ========

The undershoot at ff_cold is the 150.4 mV of the record above, still over its limit and still on the
pending list. The frontend point at ff_cold, which gave no figure in the record above, now met every
row. The full record is made again with the rail side.

The folded limiter at the crossings
-----------------------------------

The extracted limiter's resistor bars are now folded into eight sections a resistor (the layout
page, Extraction and folding). The two testbenches of the limiter alone were run at every crossing
on the netlists of commit 1d55dfe (``signoff sim crossings/babrect_crossings.toml clamp`` and
``limiter_loop``, ``--samples 0``, nine corners at once, alone on the machine), on the schematic
bias with the extracted rectifier and limiter; the figures in brackets are those of the record
above at 5fd6d8f, with every bar. Every figure meets its row. The frontend, step, amplitude and
line testbenches were not run again at the crossings after the folding.

=================  ==========================  =========================
Crossing           clamp vrect peak (V)        limiter margin (deg)
=================  ==========================  =========================
ss_hot             3.0649 (3.067)              62.16 (62.17)
ff_cold            3.0556 (3.058)              81.07 (81.06)
sf_cold            3.0377 (3.041)              71.37 (71.39)
sf_hot             3.0827 (3.085)              65.61 (65.63)
fs_cold            3.0316 (3.034)              79.34 (79.34)
fs_hot             3.0769 (3.079)              74.07 (74.07)
ff_hot_low         3.1023 (3.105)              76.07 (76.06)
ss_best_passives   3.1182 (3.102)              64.92 (64.96)
ff_worst_passives  3.0600 (3.062)              77.29 (77.28)
limit              at most 3.3                 at least 45
=================  ==========================  =========================

Record after the mends, on the 0.5 nF reservoir
-----------------------------------------------

Run: ``make crossings JOBS=6`` on 2026-12-25 at commit 5d9e25e (mirror-OTA error amplifier,
9 pF limiter feedforward, drawn core extracted and folded). Its last lines were PASS spec, 14 of 14
items, 717 s of wall time, and SIGNOFF PARTIAL, since ``--only spec`` leaves the other checks out.
Every figure meets its row. Each cell is the worst figure at that corner. In this run the line
testbench still measured its figures in the deck; the same measure now lives in
``scripts/rail_figures.py`` with its tests, and gives the same line deviation at tt with 2 mA
(0.6029%, ``signoff sim signoff/babrect.toml line --corner tt``).

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - Limit
     - ss_hot
     - ff_cold
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_low
     - ss_best_passives
     - ff_worst_passives
   * - Efficiency (%)
     - at least 60
     - 82.26
     - 81.03
     - 83.38
     - 82.96
     - 83.01
     - 82.34
     - 81.85
     - 84.27
     - 81.67
   * - vrect peak, clamp testbench (V)
     - at most 3.3
     - 2.93
     - 2.998
     - 2.95
     - 2.971
     - 2.94
     - 2.962
     - 3.013
     - 2.957
     - 2.953
   * - Limiter margin (deg)
     - at least 45
     - 88.89
     - 89.72
     - 89.36
     - 89.1
     - 89.67
     - 89.51
     - 89.57
     - 89.01
     - 89.69
   * - Bias start ratio
     - at least 0.95
     - 0.99999
     - 0.99999
     - 0.99999
     - 0.99997
     - 0.99998
     - 0.99999
     - 0.99998
     - 0.99999
     - 0.99999
   * - Regulator margin (deg)
     - at least 45
     - 61.07
     - 51.58
     - 51.65
     - 59.63
     - 53.2
     - 60.91
     - 59.67
     - 55.87
     - 57.57
   * - Line deviation (%)
     - at most 3
     - 0.5498
     - 0.6587
     - 0.6334
     - 0.5614
     - 0.6425
     - 0.5795
     - 0.6005
     - 0.6329
     - 0.5675
   * - Line, lowest rst_n (V)
     - at least 0.6
     - 1.193
     - 1.192
     - 1.192
     - 1.193
     - 1.192
     - 1.193
     - 1.193
     - 1.192
     - 1.193
   * - Undershoot (mV)
     - at most 150
     - 86.93
     - 67.31
     - 67.27
     - 82.22
     - 71.37
     - 86.83
     - 82.63
     - 75.56
     - 77.99
   * - Release peak (V)
     - at most 1.32
     - 1.27
     - 1.257
     - 1.256
     - 1.269
     - 1.259
     - 1.272
     - 1.271
     - 1.264
     - 1.263
   * - Rail deviation (%)
     - at most 3
     - 0.06823
     - 0.125
     - 0.09453
     - 0.08845
     - 0.08378
     - 0.07816
     - 0.1022
     - 0.08966
     - 0.08847
   * - Rail within 2% (us)
     - at most 20
     - 8.096
     - 5.469
     - 7.544
     - 6.403
     - 7.317
     - 6.366
     - 4.853
     - 5.742
     - 8.434
   * - Reset released (us)
     - at most 20
     - 11.14
     - 7.531
     - 10.28
     - 8.978
     - 9.795
     - 8.724
     - 6.811
     - 8.071
     - 11.21
   * - Release after rail (us)
     - at least 0
     - 3.044
     - 2.062
     - 2.736
     - 2.575
     - 2.479
     - 2.359
     - 1.958
     - 2.329
     - 2.776
   * - Rail peak (V)
     - at most 1.32
     - 1.1999
     - 1.2000
     - 1.1998
     - 1.1998
     - 1.1999
     - 1.1999
     - 1.1998
     - 1.2001
     - 1.1996

The thinnest figure is the regulator margin, 51.6 deg at ff_cold with 2 mA (51.7 deg at sf_cold).

A first run of the same target on the same circuit stopped the step testbench at ff_cold with a
time step too small at the coil node (2.42 us, during start-up), so the undershoot and release
rows had no value there, and the run ended SIGNOFF FAIL with those two rows in error. The step
testbench now takes at most 0.25 ns steps (design notes, Testbenches), and the record above is the
run after that change.

Record before the mends
-----------------------

The same target ran once, on the first cut as it had landed and on its schematic throughout, before
the mends of the review cases. Only the worst figures of that run were kept:

- clamp: 3.348 V at ff_cold, over the 3.3 V limit; 3.18 to 3.29 V at the other corners.
- undershoot: 153.1 mV at ss_hot and 151.1 mV at fs_hot, over the 150 mV limit; 113 to 140 mV
  elsewhere.
- release peak: at most 1.309 V (fs_hot).
- limiter margin: 45.95 deg at sf_hot, the lowest; 47.5 deg at ss_best_passives.
- regulator margin: 56.1 deg at ff_hot_low, the lowest.
- efficiency 81.1% or more, bias start ratio 0.99997 or more, and the front-end rows at 2.5 V and
  2 mA met (reset released by 11.98 us at the latest).

The line testbench did not exist then. The mends of the limiter (9 pF feedforward switched on by
vrect, lower tap, longer OTA loads) and of the error amplifier (mirror OTA with a PMOS second stage)
are in the design notes, and the review cases in the design review.
