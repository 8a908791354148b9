Sign-off time
=============

CI may run on a machine with two cores and must end there within 120 minutes, so the whole
``.ci/run`` on a clean clone has a budget of 10,000 CPU seconds, build included, with an allowance
per bench on the schematic leaves (the architecture document, Time): frontend 4,000, step 600,
amplitude 300, line 400, every other bench and fault 400, build and layout 300, 6,000 in all. CI
prints the CPU seconds of ``make test`` (user and system) beside its wall time, and under it a table
per configuration from ``scripts/run_times.py``: each bench's runs, the wall seconds of its ngspice
runs and post-processing in all (from the file times of signoff's logs) and its longest run. With
one run per core the wall seconds of a run are its CPU seconds. The README keeps the table of the
last CI run.

Every figure on this page comes from the schematic of the bias, error amplifier, regulator and
reset blocks with the extracted and folded rectifier and limiter, as in sign-off. Single runs were
made outside CI on the circuit of commit fd3fb57 (the circuit has not changed since), with the
decks named; the seconds are CPU seconds of one ngspice process. Where up to eight runs shared the
eight cores of the machine the text says so, since such runs take 1.3 to 1.6 times as long (Runs in
parallel, below); machines of the same kind also differ, so seconds are compared only within one
session.

The cause of the small steps
----------------------------

A 25 us frontend run at tt, 2.5 V and 2 mA took 131,020 time points (386 a carrier cycle) with the
deck's 0.25 ns ceiling. Sorted by the phase of the carrier, 295 of the 386 points of a cycle were
set by the ceiling. Without it (a 2 ns or a 5 ns ceiling) the same run took 69,052 and 68,914
points, about 204 a cycle, in 218 and 227 s. About 120 of the 204 lie on the two commutation
edges of the bridge: each time the coil terminals cross, the cross-coupled pairs change over within
0.3 to 1.6 ns, and the local truncation error holds the step at 6 to 20 ps through the edge. The
rest of the cycle takes steps of about 1 ns.

The candidates named for the small steps were each removed in an 8 us run at tt, 2.5 V, 2 mA
(gear, reltol 1e-4, 2 ns ceiling):

================================================================  ===========  ======
Run (8 us)                                                        Time points  CPU s
================================================================  ===========  ======
as built                                                          21,905       79
shunt pair on the coil terminals removed                          22,758
reservoir as one ideal 60 pF capacitor                            21,911
2 pF pads in place of the source model's 0.2 pF                   20,505
output capacitor as one instance with m=125                                    84.7 / 84.5
gear of order 3 or 4 (maxord)                                     no change
trtol 10 in place of 7                                            19,399
itl4 30 in place of 10 (31,506 points tried, 9,462 rejected)      22,044       52 / 50
trapezoidal integration                                           15,359       64
trapezoidal integration with 2 pF pads                            14,197       53
================================================================  ===========  ======

So the points come from the bridge's own commutation, which the circuit does: not from the shunt
pair, the reservoir's model, the pads or the coil model. 30% of the tried time points are
rejected on truncation error, not on Newton failures (itl4 changes nothing). The rusage of a 3 us
run gave 1,505 equations, 3.3 Newton iterations a point and 77% of the time in device loading
(97 MOSFETs and 98 r3_cmc resistors).

Looser tolerances stop a run with a time step too small at the coil's series node (lp or cp of
the coil model), always at a commutation of the bridge, where Newton fails at every step the
solver tries:

=============================================================  ===========================
Run (tt, 2.5 V, 2 mA, 2 ns ceiling unless named)               Stopped at
=============================================================  ===========================
gear, reltol 1e-3                                              0.94 us
gear, chgtol 1e-13 / 1e-12                                     2.89 us / 1.94 us
gear, chgtol 1e-13, rectifier from its schematic               1.68 us
trapezoidal, reltol 2e-4                                       0.938 us
the same with a piecewise-linear envelope (no min or max)      2.08 us
the same with plain sinusoidal sources (no envelope)           1.38 us
the same with 1 pF from each series node to vss                2.56 us
the same with the limiter's shunt pair removed                 2.32 us
the same with itl4 100                                         0.938 us
the same with abstol 1e-9                                      1.12 us
=============================================================  ===========================

Neither the behavioural sources with their min and max kinks, nor the 20 ns envelope edges, nor
the shunt pair's drains below vss, nor the pads mend it; each moves the instant, none removes the
stop. The stop follows the bridge's commutation with the coil's current in an inductor, and no
change of the bench's physical model that we tried made a looser tolerance safe. Gear with reltol
1e-4 finished every run at every corner, and it stays.

Trapezoidal integration was tried again without a ceiling (2 ns) on the frontend, step and
amplitude benches at tt, ss_cold and ff_hot, with 20 mismatch samples at each corner (one run of
``signoff sim`` outside CI on the decks of this step, with the frontend run timer). A mismatch run
at tt, 2.5 V, 2 mA took about 65 s, against 167 s for the same point with gear in an earlier run
of the same decks. But 17 runs stopped with a time step too small at the coil's series node,
between 0.83 and 17.6 us, at tt as well (4.0 V, 3.0 V with 1 mA, and the carrier-gap run at 2.5 V),
and the trial was ended there with eight runs not yet made. Trapezoidal integration is not used.

What the decks do now
---------------------

- The ceiling does not serve the bridge's edges, which the truncation error already resolves.
  Between the edges vrect's peaks and troughs move with the step, and with the troughs the pass
  device's headroom, the rail's dips and the undershoot. An earlier version of this page put that
  down to gear's numerical damping of the series-tuned tank; the coil written in a frame that turns
  at the tank's resonance, where gear has no resonance to damp, moves the same figures as much
  (The coil in a turning frame, below), so the tank's damping is not the cause. On the step
  testbench at ss_cold and 2.5 V (the merged sequence below, one ``signoff sim`` run for each
  ceiling, two or three at once; vrect's peak to peak over the microsecond before the step):

  ==========  ===============  ================  =====================  ======
  Ceiling     undershoot (mV)  release_peak (V)  vrect p-p before (mV)  CPU s
  ==========  ===============  ================  =====================  ======
  2 ns        141.83           1.27727           771                    188
  1 ns        141.81           1.27714           771                    197
  0.5 ns      143.64           1.27797           789                    215
  0.25 ns     144.74           1.27741           799                    257
  0.125 ns    145.02           1.27800           802                    432
  ==========  ===============  ================  =====================  ======

  The undershoot's margin there is about 5 mV, so a tenth of it is 0.5 mV: 0.25 ns is the largest
  ceiling whose halving moves it by less (0.28 mV), and the step deck keeps 0.25 ns. The CI run at
  fd3fb57 gave 144.73 mV at the same point with 0.25 ns. The amplitude deck takes 0.5 ns. The
  frontend deck took 0.5 ns first: in the frontend run at tt, 2.5 V and 2 mA at fd3fb57 (the
  architecture document, Time), 0.5 against 0.25 ns moved vout_dip by 0.10 mV (a tenth of its
  margin is 0.14 mV) and vrect_max by 4 mV, while 1 ns moved vout_dip by 0.30 mV. But in the first
  convergence record, at tt, 2.5 V, 2 mA and -20 C, halving 0.5 ns moved vout_dip by 0.113 mV where
  a tenth of its margin was 0.110 mV, so the frontend deck takes 0.35 ns; halving that moves every
  frontend figure by at most 0.059 of its margin (the convergence record). The convergence record
  checks each ceiling at tt against its half. The line deck, which has no carrier, sets 2 ns, a
  fifth of its 10 ns edges: with 5 ns one mismatch sample at ff_hot stopped on a time step too
  small at vrect, with 2 ns every run at the three corners and under mismatch finished. The rect deck
  keeps 0.25 ns, since its efficiency is the mean of v i over 20 cycles read from its points, and
  the clamp deck 0.5 ns for its highest point; both are short.
- A run timer (a current source into 1 pF, counting microseconds as volts from the first release
  of rst_n) ends each run after the window of its latest row, whatever the corner's start-up
  time: the frontend run 3.2 us after the release (the last 40 carrier cycles are then 0.25 to
  3.2 us after it; a carrier-gap run at 2 mA after the release that follows the gap; up to commit
  90dcb15 it ended 4 us after the release, Runs that end with their rows, below). Runs at no load go
  on to 21 us: at 4.0 V vrect's mean still settles there and vrect_wobble looks for a sustained
  oscillation, and at 2.5 V the front end's draw still settles. In the CI run at b5c079b the
  quiescent point at tt, ended 4 us after the release, read 74.25 uA; the same run taken on to
  25 us alone read 74.3 uA over 11 to 14 us, 75.12 uA over 18 to 21 us and 75.06 uA over 22 to
  25 us, so the window 4 us after the release read 0.81 uA low, 0.14 of the row's margin, and the
  run goes on to 21 us again. A carrier-gap run at no load, where rst_n stays released, ends 4 us
  after the carrier's return: in that CI run vrect's highest point after the return came 0.1 us
  after it at tt and ff_hot, and from 4 us after it on no corner went above its highest point
  before the gap, so a 21 us run reads the same vrect_after_gap (at tt, outside CI, 3.0472 V, as
  the 36 us run in CI). Neither change touches the points of the convergence record (2.5 V and
  2 mA), which was made before them. A run that has not released rst_n 20 us after carrier on has
  missed its rows and ends at 21 us. The step, amplitude and line sequences start from the timer,
  so that their windows follow the release at every corner.
- The step bench runs one load sequence in one run: 0.2 mA, 2 mA 3.5 us after the release, 0.2 mA
  4 us later, 2 mA again 2 us after that, and zero 4 us later, and the run ends 1.5 us after the
  fall to zero (4 us up to commit 90dcb15). The undershoot is read at the first step, the release to
  0.2 mA up to the second step, the release to zero to the end. This replaces the separate runs with
  a release to zero.
- The coil model takes its amplitude from a node (coil_tank), so that the amplitude bench steps it
  from the run timer.
- A start from the settled state was tried on the step bench (``.ic`` on vrect, vout and the
  timer, carrier on at once): the tank starting from rest pulled the rail to 0.99 V at 1 us, the
  rail recovered only after 3.5 us, and the undershoot read 32.9 mV against 139.9 mV from carrier
  on. It is not used; every bench still starts from carrier on.
- The figures of the frontend, step, line and amplitude benches come from
  ``scripts/rail_figures.py``. Its cycle mean (vrect_wobble_mv, 160 windows of one carrier cycle
  over the settled window) walked the whole record for every window. On the carrier-gap run at tt,
  2.5 V and 2 mA of the convergence record (136,182 points to 30 us) the figures took 11.0 s alone;
  the mean now reads only the samples inside its window (bisection in the sorted record), and the
  same record takes 1.4 s, about 10 s less on each of the 43 frontend runs. Read again from five
  records of the convergence record's chosen runs (the carrier-gap and -20 C frontend runs, one
  step, one amplitude and one line run), every figure came out the same to the last digit printed.

The coil in a turning frame
--------------------------

A coil model that gear does not damp was tried as a lever on the ceiling. Each leg of the coil is
a series R, L and C (rcoil/2, lcoil/2, 2 ctune). With a = i sqrt(L) and b = v_C sqrt(C) its
equations are da/dt = u / sqrt(L) - w0 b and db/dt = w0 a, where u = v_src - R i - v_coil and
w0 = 1 / sqrt(L C). In the frame that turns at w0, (a, b) = R(w0 t) (p, q), they become
dp/dt = cos(w0 t) u / sqrt(L) and dq/dt = -sin(w0 t) u / sqrt(L), with i = (p cos(w0 t) -
q sin(w0 t)) / sqrt(L): the same circuit, exactly, but p and q hold the carrier's amplitude and
move only as fast as the envelope, so gear has no resonance to damp. The model was written with
behavioural sources and two 0.5 nF state capacitors a leg (1 V for 1 mA) and put in place of the
coil's subcircuit in copies of the ``run.sp`` that signoff wrote (outside CI, five runs at once,
all in one session). Leg p (leg n is the same with src_n and coil_n; envelope, sources, pads and
taps as in ``benches/coil.inc``)::

    .param w0={1/sqrt(lcoil*ctune)} lleg={lcoil/2} rleg={rcoil/2} kst=1000
    Bip ip 0 V=(v(pp)*cos(w0*time) - v(qp)*sin(w0*time))/kst
    Bup up 0 V=v(src_p) - rleg*v(ip) - v(coil_p)
    Cpp pp 0 {lleg/kst}
    Bpp 0 pp I=cos(w0*time)*v(up)
    Cqp qp 0 {lleg/kst}
    Bqp 0 qp I=-sin(w0*time)*v(up)
    Bcp 0 coil_p I=v(ip)

The frontend at tt, 2.5 V and 2 mA, run to 5 us, on the netlist of commit 4ece32f (vrect's highest
point after 4 us, vrect's and the rail's time-weighted means from 4.5 to 5 us):

==========================  ===========  =====  ==============  ===========  ==========
Run (5 us)                  Time points  CPU s  vrect max (V)   vrect (V)    vout (V)
==========================  ===========  =====  ==============  ===========  ==========
coil, 0.125 ns              47,755       101    2.4102          1.73085      0.33103
turning frame, 0.125 ns     47,723       100    2.4103          1.73093      0.33107
coil, 0.35 ns               24,747       61     2.4073          1.73053      0.33272
turning frame, 0.35 ns      24,698       57     2.4085          1.73137      0.33240
turning frame, 2 ns         19,289       46     2.3961          1.73447      0.33214
==========================  ===========  =====  ==============  ===========  ==========

The step testbench at ss_cold and 2.5 V, the whole sequence, on the netlist of commit 1d4bd7d:

==========================  ===============  =========================  =====
Run                         undershoot (mV)  release_zero_vrect_max (V)  CPU s
==========================  ===============  =========================  =====
coil, 0.25 ns               144.711          2.41492                    350
coil, 0.5 ns                143.658          2.42204                    265
turning frame, 0.25 ns      144.640          2.42729                    347
turning frame, 0.5 ns       143.422          2.42620                    264
turning frame, 1 ns         140.996          2.42145                    252
==========================  ===============  =========================  =====

At equal ceilings the two models agree (the undershoot within 0.07 mV at 0.25 ns), and the turning
frame moves the undershoot as much as the coil does when the ceiling doubles (1.2 against 1.1 mV,
a fifth of the margin at ss_cold). So the ceiling serves the bridge's conduction within the cycle,
not the tank, and the turning frame takes no point off a run at the ceilings that the figures
need. It is not used.

Levers on one frontend run
--------------------------

Each lever timed once on the frontend run at tt, 2.5 V and 2 mA (outside CI, the ``run.sp`` that
signoff wrote for the convergence record's chosen run, edited for each row, one run at a time or two
at once on an otherwise idle machine, all in one session):

=========================================================  =======  ===========  =====  ========
Run                                                        Ends at  Time points  CPU s  vout_dip
=========================================================  =======  ===========  =====  ========
25 us with a 0.25 ns ceiling (the deck of commit fd3fb57)  25 us    131,010      419    8.611 mV
the run timer: 4 us after the release, 0.25 ns ceiling     14.9 us  77,963       256
the run timer and a 0.35 ns ceiling (the deck now)         14.9 us  62,386       208    8.578 mV
=========================================================  =======  ===========  =====  ========

The figures on the 25 us record took 10.6 s before the change to the cycle mean above and 1.3 s
after it.

In a later session the same run (copies of the ``run.sp`` that signoff wrote, two at once on an
otherwise idle machine) took 161 s with the netlist of commit 4ece32f and 138 s with the limiter's
resistor bars folded into eight sections (commit 1d4bd7d; the layout page, Extraction and
folding), 14% less, with every figure within a hundredth of its margin. A perf profile of a 0.8 us
run of the same deck with the resistors in four sections gave about 55% of the time in the kit's
PSP model (44% in its own code, most of the rest in the mathematical library that it calls), 1.4%
in the resistor model and 31% in ngspice itself (the matrix, the linear elements, the behavioural
sources and reading the netlist). The 97 MOS devices of the design set the cost of a time point.

A larger ceiling at no load, where the rail carries no load current, was tried at tt on an
intermediate netlist (the limiter's resistors in four sections; six runs at once): with 1 ns in
place of 0.35 ns the run at 3.0 V and 1 mA took 131 against 145 s, at 4.0 V and no load 180
against 218 s, and at 2.5 V and no load 343 against 401 s; vrect_max moved by 2.7 mV at 4.0 V, but
the quiescent current at 2.5 V read 75.71 against 74.94 uA, 0.77 uA or 0.15 of its margin. It is
not used. With every lever a frontend run at this point costs about half of what it did. A run
still takes about 309 points a carrier cycle, and a run is still more than twice the 90 s that
the frontend's allowance leaves each of its 43 runs.

Attempts on each bench over its allowance
-----------------------------------------

- frontend (4,000 CPU seconds, 43 runs): (1) a 0.35 ns ceiling from the convergence record, with the
  run timer (the table above: 419 to 208 s a run at tt); (2) trapezoidal integration without a
  ceiling, which stopped 17 runs on a time step too small at the coil's series node; (3) looser
  tolerances (reltol 1e-3, chgtol, trtol 10, itl4 30), which stopped the run at a commutation or
  gained nothing. Also the cycle mean of the figures (about 10 s a run) and the vrect_max_cold row,
  which no longer runs a second time at ss_cold (-20 C), where the locked row vrect_max reads the
  same run. In a later session: (4) the limiter's resistor bars folded into eight sections, kept
  (14% less a run, above); (5) the coil in a turning frame, which takes no point off a run at the
  ceiling that the figures need; (6) a 1 ns ceiling at no load, which moved the quiescent current by
  0.15 of its margin. In a later session: (7) runs under load and the first-clamp runs end 3.2 us
  after the release (Runs that end with their rows, below): 6,721 s in the CI run at a477dac;
  (8) a 0.5 ns ceiling at no load, which moves the quiescent figure by 0.4 of its margin (The
  quiescent figure and the ceiling, below).
- step (600 CPU seconds): (1) the ceiling from 2 to 0.125 ns (the table above; 0.25 ns kept, 0.5 ns
  would save 16% and moves the undershoot at ss_cold by 1.1 mV of its 5.3 mV margin); (2) a start
  from the settled state, rejected (above); (3) both releases in one run with the run timer: at tt
  the release-to-zero peak read 1.2964 against 1.2965 V at 2.5 V, 1.2877 against 1.2875 V at 4.0 V
  and 1.3089 against 1.3094 V at 85 C, the first release and the undershoot the same, and three runs
  a corner took about 21% less than five. The undershoot_hot row no longer runs a second time at
  ff_hot (85 C), where the locked row undershoot reads the same run. A run at ff_cold and 2.5 V now
  takes 455 s (139,589 points to 26 us, two runs at once). In a later session: (4) the coil in a
  turning frame at 0.5 and 1 ns, which moved the undershoot as much as the coil does (above); the
  folded resistor bars apply here too (350 s for the run at ss_cold and 2.5 V, five at once). In a
  later session: (5) the runs end 1.5 us after the fall to zero, and the undershoot_hot runs 2 us
  after the step (below): 1,862 s in the CI run at a477dac.
- amplitude (300 CPU seconds): (1) the run timer places both amplitude steps after the release at
  every corner and ends the run 4.5 us after the step back; (2) a 0.5 ns ceiling in place of
  0.25 ns: in the convergence record's runs the 0.25 ns run took 514 s against 354 s at 0.5 ns, with
  every other run of the record at once, and moved the rail's extremes by at most 0.4 mV (the
  unmet amplitude_rail figure from 5.09 to 5.06%); (3) trapezoidal
  integration, which stopped on a time step too small at the coil's series node. In a later
  session: (4) the runs end 3 us after the step back (below): 895 s in the CI run at a477dac.
- line (400 CPU seconds, 26 runs, 20 of them under mismatch): (1) the sequence starts 3.5 us after
  the release in place of a fixed hold to 24 us, and (2) a 2 ns ceiling in place of 1 ns: 36 to 38 s
  a run at tt, then 28 s with the timer at 1 ns, then 13 to 14 s at 2 ns, all in one earlier
  session; (3) 5 ns, 6 s a run, stopped one mismatch sample at ff_hot with a time step too small at
  vrect. In this session a run at tt took 29 s alone. In a later session: (4) the mismatch
  samples end 0.2 us into the ramp (below): 244 s in the CI run at a477dac, within the allowance.

Runs that end with their rows
-----------------------------

Every run still starts from carrier on. After commit 90dcb15 each run ends after the window of
the latest row that reads it (the architecture document, Time, the second lever). A run that stops
earlier computes the same points up to its stop, so the records of the CI run at 1d4bd7d, cut where
the new runs end, are the new runs' records; each change was read on them:

- Frontend runs under load end 3.2 us after the first release of rst_n in place of 4 us, so their
  settled window, the last 40 carrier cycles, lies 0.25 to 3.2 us after the release. On the 32
  records under load (the corners, the 1 mA runs, the 20 mismatch samples and the carrier-gap runs,
  cut 3.2 us after the release that their timer counts from), every figure that a row reads moved
  by at most 0.031 of its margin: rail_dev_pct at ss_cold, 2.5 V and 2 mA, 0.577 to 0.652%, the
  earlier window reading higher; rail_v by 0.012 of its margin, vout_peak by 0.0012, the start-up
  figures not at all, and the gap rows' figures by at most 0.002 of theirs. vrect_wobble moves more
  (19.1 to 28.3 mV at ff_hot and 1 mA), but its row reads only the runs at 4.0 V and no load, which
  go on to 21 us as before.
- The runs for vrect_max_cold (4.0 V, no load, -20 C, at tt and ff_hot) carry a condition of their
  own, first_clamp, and end like a run under load. The row reads vrect's highest point from carrier
  on, which came 2.4 and 3.4 us after carrier on, 6 and 8 us before the release.
- The step runs end 1.5 us after the fall to zero in place of 4 us. The rail's highest point after
  the fall came 0.12 to 0.23 us after it and vrect's 0.08 to 3.95 us after it: at 2.5 V vrect creeps
  up as the reservoir charges to its level at no load. Cut 1.5 us after the fall, the records moved
  release_zero_vrect_max by at most 0.004 of its margin (2.4070 to 2.4036 V at tt and 85 C) and no
  other figure.
- The runs for undershoot_hot (2.5 V, 85 C, at tt and ss_cold) carry undershoot_only and end 2 us
  after the first step; the rail's lowest point after the step came 0.08 to 0.37 us after it. The
  row thus reads the 2 us after the step, where the locked undershoot row reads the 4 us up to the
  release: a dip that came later than 2 us at 85 C would pass it. The
  figure script then gives the undershoot and the rail before the step alone. A run of the whole
  sequence in which the load never falls gives the same two figures, and the rows that read the
  rest of the sequence get no figure from it and fail.
- The amplitude runs end 3 us after the step back in place of 4.5 us. Every extreme of the rail and
  of vrect came within 1.61 us of the step back, and the records cut 2.5 us after it give the same
  figures.
- The 20 mismatch samples of the line testbench serve one row, comparator_settled_mismatch, which
  reads the overshoot comparator over the 3 us before the ramp. They carry quiet_only and end 0.2 us
  into the ramp, about 15 us after carrier on in place of 51 us; cut there, the records give the
  same figure in every sample. The figure script then gives the settled comparator alone, and a
  line run whose source stays under 3.2 V gets no rail figures, so its rows fail.

Not taken:

- The carrier gap in the runs at 4.0 V and no load. Placed at 21 us, after the window of the other
  rows there, one run would serve them and vrect_after_gap, three runs fewer (651 s in the CI run at
  1d4bd7d). But that reads an easier case: at tt vrect's highest point after the return was 2.9917 V
  with the gap at 21 us (``signoff sim`` at tt outside CI), against 3.0351 V with the gap at 16 us,
  where vrect's mean is still settling. Placed at 16 us, it would move vrect_wobble's window to 13
  to 16 us, where the gap runs read 5.4 to 15.4 mV of settling (limit 20 mV) against 0.02 to 4.6 mV
  at 18 to 21 us. The gap keeps its own runs at 16 us.
- The carrier from 0 in place of 0.5 us: the first 0.5 us of a frontend run at tt, 2.5 V and 2 mA
  took 2.4 s of about 150 s (1,435 points at the ceiling; alone, outside CI), 1.6%. Not changed.

The quiescent figure and the ceiling
------------------------------------

The convergence record holds one frontend point, 2.5 V and 2 mA; the quiescent row reads the run
at 2.5 V and no load, where the copy runs. That run was made at tt outside CI with other ceilings
(one ngspice or ``signoff sim`` process each, one to six at once, alone on the machine):

==========  ==========================  ================================  ==========  =========
Ceiling     iq, mean of the meter (uA)  iq, charge in the simulator (uA)  vrect max   vout_dip
==========  ==========================  ================================  ==========  =========
0.5 ns      73.85                       75.72                             2.4085 V    4.595 mV
0.35 ns     75.07 (CI)                  76.22                             2.4111 V    4.612 mV
0.25 ns     75.82                       76.50                             2.4125 V    4.620 mV
0.175 ns                                76.67                             2.4135 V    4.622 mV
0.125 ns                                76.74                             2.4139 V    4.621 mV
==========  ==========================  ================================  ==========  =========

The copy's reservoir carries about 10 mA of carrier ripple current through its meter, against a draw
of 75 uA, and the mean of the sampled current over the window does not add up to the charge when
gear's steps vary. A trial deck (not committed) integrated the meter's current in the simulator on
100 pF, with the reservoir's own integration, and read the rise of that charge over the window; the
other figures of the run stayed the same to the last digit printed. That reading moves less with the
ceiling, but halving 0.35 ns still moves it by 0.45 uA, 0.12 of its margin, so at the frontend
deck's ceiling the quiescent figure is not converged to a tenth of its margin either way. Its value,
about 76.2 to 76.8 uA, still meets the 80 uA limit. The cause of the rest (the copy's bridge with
its coil terminals open sees the carrier ripple of vrect; the ripple's peaks still move with the
ceiling) has not been run down. With the charge integrated in the simulator and a 0.25 ns ceiling at
this point, halving the ceiling moves it by 0.24 uA, 0.07 of its margin, which the convergence rule
allows; that costs the three runs at 2.5 V and no load about a quarter more. Neither is in the decks
yet; it is on the pending list.

The same runs at 4.0 V and no load, with and without the carrier gap, moved every figure by at most
0.002 of its margin between 0.5 and 0.25 ns (vrect_max 3.0439 against 3.0445 V) and took 193
against 248 s. A 0.5 ns ceiling at no load is not used, since at 2.5 V it moves the quiescent
figure by 0.4 of its margin.

Runs in parallel
----------------

signoff runs as many runs at once as the cores it is given, and they share the machine's 8 MB
last-level cache and its memory. A frontend run at tt, 2.5 V and 2 mA cut to 5 us (outside CI,
copies of the same ``run.sp``) took 70 s alone, 66 s each as two at once on two cores, and 89 to
112 s each as eight at once on the eight cores. So the CPU seconds of a CI run on eight cores are
about 1.3 to 1.6 times those of the same runs on two cores, and the CPU seconds counted on eight
cores overstate the two-core time. The line testbench, with fewer devices, took 29 s alone and 30 to
37 s each as eight at once.

The same single runs also differ between machines of the same kind: the main job's run at 3.0 V and
1 mA with a 2 ns ceiling took 89 s of CPU in one session and 179 s in a later one, alone each time,
with the same figures to the last digit. Times on this page are compared only within one session.

The CI runs of this step
------------------------

The CI run at b5c079b on a clean clone with an empty HOME, on 8 cores, was green: babrect.toml
found every row met but startup_monotonic and amplitude_rail, as at fd3fb57, and caught both of
its planted faults, and core.toml failed only on the five leaf rows. It took 3697 s of wall time
and 27,576 CPU seconds of user time, with 94 s of system time: frontend 18,223 s in 43 runs, step
5,279 s in 8, amplitude 1,964 s in 6, line 1,050 s in 26, the model 274 s and every other bench
under 200 s (wall seconds of the runs, one run a core). Its record showed:

- the runs at 2.5 V and no load cost about twice as much a time point as the others (655 s for
  59,810 points at tt, 873 s for 79,775 at ss_cold), because the quiescent copy of the front end
  is placed at that point at every corner, while the quiescent row reads it at tt alone; the deck
  cannot tell the corners apart (the corners and that row are locked, with no parameter of their
  own), so the copy stays;
- the carrier-gap runs at 4.0 V and no load ran to 36 us (808 to 870 s) for one row that reads
  vrect's highest point, which is reached 0.1 us after the carrier's return or before the gap:
  they now end 4 us after the return (above);
- the quiescent row read 0.81 uA low on the shortened run (above): the runs at no load go on to
  21 us again.

The CI run at 9e69a85, with those two changes, on a clean clone with an empty HOME and on 8 cores,
was green with the same verdicts (the same two rows missed, every planted fault caught) and the
same figures but the quiescent current, 75.113 uA against 74.247 uA. It took 3529 s of wall time
and 26,110 CPU seconds of user time, with 84 s of system time: frontend 16,635 s in 43 runs (the
longest 889 s, ss_cold at 2.5 V and no load), step 5,340 s in 8, amplitude 2,185 s in 6, line
915 s in 26, the model 273 s, every other bench under 200 s, and the core configuration 372 s.
The README keeps its tables.

The CI run at 1d4bd7d, with the limiter's resistor bars folded into eight sections, was made on a
clean clone with an empty HOME and held to two cores (``env CI=true taskset -c 0,1 bash .ci/run``,
alone on the machine), as a two-core CI machine would run it. It was green with the same verdicts:
startup_monotonic (11.601 mV at ff_hot, 2.5 V, 2 mA) and amplitude_rail (5.575% at ss_cold, 2 mA)
missed and pending, every planted fault caught, and core.toml failing only on the five leaf rows.
It took 6447 s of wall time (107 minutes) and 12,631 CPU seconds of user time, with 62 s of system
time: frontend 7,924 s in 43 runs (the longest 442 s, tt at 2.5 V and no load, which carries the
quiescent copy), step 2,527 s in 8, amplitude 1,059 s in 6, line 533 s in 26, the model 133 s, the
fault runs 128 s, every other bench under 60 s, and the core configuration 182 s. The figures of
the rows at the corners moved by the folding as the layout page shows (the undershoot 144.71
against 144.74 mV at ss_cold, startup_monotonic 11.601 against 11.617 mV at ff_hot); the worst
mismatch samples changed more (rail_mismatch 1.581% in sample 9 against 1.799% in sample 15,
no_early_release_mismatch 1.449 against 0.673 us), since the limiter now holds 40 resistors in
place of 86 and the seeded draws follow the devices' order, so every sample after the limiter
draws differently. The README keeps its tables. The convergence record was made again at commit
e2d7f89 (the decks and netlists of 1d4bd7d): halving the ceiling or cutting reltol tenfold moves
every frontend figure by at most 0.0595 of its margin and every step figure by at most 0.030, and
amplitude_rail still misses its limit there.

The CI run at a477dac, with the runs ending after their rows (above), was made the same way: on a
clean clone with an empty HOME, held to two cores and alone on the machine. It was green with the
same verdicts: startup_monotonic (11.601 mV) and amplitude_rail (5.575%) missed and pending, every
planted fault caught, core.toml failing only on the five leaf rows. It took 5253 s of wall time (88
minutes) and 10,272 CPU seconds of user time, with 52 s of system time: frontend 6,721 s in 43 runs
(the longest 398 s, tt at 2.5 V and no load), step 1,862 s in 8, amplitude 895 s in 6, line 244 s in
26, the fault runs 128 s, the model 119 s, every other bench under 60 s, and the core configuration
199 s. Only the figures read in the moved windows changed: rail_dev_pct at ff_hot, 2.5 V and 2 mA
0.684 against 0.642%, rail_mismatch 1.620 against 1.581% (sample 9), the rail of the function row at
ss_cold 1.1977 against 1.1981 V. Runs that did not change took between 1% more and 16% less than in
the run at 1d4bd7d (the gap runs at 4.0 V and no load 179 to 187 against 212 to 224 s), so part of
the difference between the two runs is the machine and the pairing of runs, not the decks.

The CI run at f8465ac, with the 800 um pass device and its 1.3 pF tracking capacitor, was made the
same way. It was green with the same verdicts: startup_monotonic (12.24 mV) and amplitude_rail
(5.94%) missed and pending, every planted fault caught, core.toml failing only on the five leaf
rows. It took 7468 s of wall time (124 minutes) and 14,624 CPU seconds of user time, with 72 s of
system time: frontend 9,873 s in 43 runs (the longest 596 s, ff_hot at 2.5 V and no load), step
2,548 s in 8, amplitude 1,100 s in 6, line 306 s in 26, the model 188 s, the fault runs 169 s, every
other bench under 70 s, and the core configuration 294 s. The circuit change did not add time
points: single runs outside CI gave 90,797 points against 90,796 for a step run at tt, -20 C, and
44,174 against 44,444 for a frontend run at ff_hot, 2.5 V and 2 mA. The core configuration, whose
circuits and decks did not change, took 294 s against 199 s (clamp 143 against 91 s, rect 94 against
65 s), and the model testbench 188 against 119 s, so the machine of that run ran the same runs about
1.5 times as long as the one that made the run at a477dac.

On eight cores the CI run at 9e69a85 took 26,110 CPU seconds; the folding takes about 14% off a
run, so the same runs on two cores cost about 1.8 times less. That is more than the 1.3 to 1.6
measured on single runs above; those were made in another session, and machines of this kind
differ in speed between sessions (the same frontend run took 208 s in that session and 161 s in
this one), so the factor is not known better than that.

Where the time stands
---------------------

CI took 124 minutes on two cores and 14,696 CPU seconds (user and system) in its last run, at
f8465ac, on a machine that ran unchanged runs about 1.5 times as long as the one that gave 88
minutes and 10,324 CPU seconds at a477dac. Either way it is over its budget of 10,000 and far over
the 6,000 that the allowances leave before every leaf is extracted and the macro added, and on a
machine as slow as that one it is over CI's 120 minutes; runs that did not change differ by up to
16% between CI runs on one kind of machine. The line testbench is within its allowance. The frontend
(9,873 against 4,000 CPU seconds), step (2,548 against 600) and amplitude (1,100 against 300)
testbenches are over theirs after their recorded attempts, and are on the pending list with their
figures; so is the main job, ``make frontend``, at 174 s on a clean clone of f8465ac against its 2
minutes. The bridge's commutation edges set about 200 points a carrier cycle, the rectifier's
conduction within the cycle sets the ceiling, and the kit's PSP model of the design's 97 MOS devices
sets the cost of a point. Every run now ends after its latest row's window, so what is left is the
start-up that every run simulates from carrier on. At tt, 2.5 V and 2 mA (one run outside CI with
the inner nodes saved) bias_ok rises 0.6 us after carrier on, the ready delay releases the pass gate
at 1.5 us, the error amplifier slews the gate down from vrect for about 1.6 us before the pass
device conducts, the soft start brings the rail within 2% at 7.9 us and rst_n is released at 10.4
us, 2.4 us later: three quarters of a 13.6 us run, and of every mismatch sample, come before the
first window. The start-up is set by the regulator and the 1 nF output capacitor, which the next
steps rebuild. The quiescent copy at 2.5 V and no load, which doubles those three runs, stays, since
the deck cannot tell the corners apart.
