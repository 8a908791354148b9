Drawn core
==========

The rectifier and the limiter are drawn by ``layout/draw_core.py``, which places the kit's PCells
(SG13_dev) and draws the straps and tracks between them. ``make layout`` writes
``build/gds/rectifier.gds`` and ``build/gds/limiter.gds``, and ``make layout-pictures`` renews the
pictures beside the script. The reservoir, the output capacitor and the other blocks stay
schematic. Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Devices as drawn
     - Extracted
   * - rectifier
     - 97.0 x 87.1
     - one nmosHV (ng 60) and one pmosHV (ng 96) PCell, each holding both devices of its pair
     - 156 MOS stripes, 4 devices after folding
   * - limiter
     - 342.9 x 353.6
     - 22 MOS PCells for 17 devices (one nmosHV, ng 96, holds the shunt pair), 86 rhigh segments,
       8 cmim
     - 140 MOS stripes, 17 devices after folding, 86 rhigh bars, 40 rhigh after folding,
       8 cap_cmim

Floorplan
---------

- Rectifier. The PMOS pair sits in one n-well with a ring of n-well ties on top, the NMOS pair in a
  ring of substrate ties below it. The NMOS ring goes on up to a row of substrate ties under the
  coil_n bus, so both coil terminals have a tie beside them when they swing below vss at each
  transition. The vrect bus is above the PMOS pair and the vss bus below the NMOS pair.
- Limiter. The shunt pair sits at the left in one substrate-tie ring, followed by the NMOS group,
  the PMOS group and the input pair in its own well tied to tail. The pair's vss bus is below its
  ring, and its coil_p and coil_n buses are above it. The pair hangs below the rest of the row,
  with the coil_n bus 1 um under the vrect bus, so the other devices keep short risers. The
  drains swing a diode drop below vss at each transition, and the ring stays within 3 um of the
  fingers on every side. The vrect bus and a channel of tracks run above the device row. The resistor segments stand above the channel at the left and
  the capacitors in a row beside them, with short risers to the tracks. The area above the
  capacitors is empty in this cut.

Matching
--------

- Each cross-coupled pair of the bridge is split into two-finger units in the order A B B A, so
  both devices of a pair share one centroid.
- The limiter's shunt pair is one row of 48 two-finger units, A B B A repeated, with XMS_p as A
  and XMS_n as B, so both devices share one centroid.
- The limiter's input pair is eight two-finger units per side, A B B A repeated.
- The sense divider is 14 and 4 units of 232 um of rhigh, interleaved about one centre, so the
  ratio holds under a gradient.

Wires
-----

The kit's process specification gives the mean current densities for 11 years at 105 C: 1 mA/um
on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA for each of Via1 to Via4. The widths are set
for the peak current, so the mean current has a margin of about three.

.. list-table::
   :header-rows: 1

   * - Wire
     - Width
     - Current
   * - bridge vss and vrect source buses (Metal2)
     - 12.5 um
     - 23.1 mA peak at the coil terminals (rect testbench, ff_hot, 4.0 V, 1 kOhm)
   * - coil_p buses (Metal3) and the strap joining them (Metal4, 104 Via3 at each end)
     - 12.5 um
     - 23.1 mA
   * - coil_n bus (Metal3)
     - 12.5 um
     - 23.1 mA
   * - bridge drain stripes above the fingers (Metal2, 8 Via2 each)
     - 1.0 um
     - 1.54 mA peak, rated 2.0 mA
   * - bridge drain stripes in the 5 um finger (Metal2 over Metal1)
     - 0.5 um and 0.29 um
     - 1.54 mA peak, 0.49 mA mean, rated 1.29 mA
   * - shunt pair's vss bus (Metal2), coil_p and coil_n buses (Metal3)
     - 22.25 um
     - 44.5 mA peak and 5.6 mA mean in one device at the first clamp from carrier on (clamp
       testbench with ammeters on the limiter's coil pins, ss_cold, 4.0 V, extracted core at commit
       e04bd19); each device carries the clamp current in its half cycle
   * - limiter's vrect bus (Metal3)
     - 3.5 um
     - 6.7 mA, the share of 44.5 mA that the limiter's 10.7 pF from vrect takes beside the 60 pF
       reservoir on an edge
   * - shunt drain and source stripes outside the fingers (Metal2, 8 Via2 on each drain)
     - 1.0 um
     - 1.85 mA peak, 0.23 mA mean

Extraction and folding
----------------------

Magic extracts one device per gate stripe. The first whole front end on that netlist took about
twice the CPU time of the folded one at tt, and some runs stop with a time step too small at the
coil node (the clamp testbench at ff_hot, the front end at -20 C). ``scripts/fold_stripes.py``
folds the stripes of each device back into one device with its ng, adding the widths, the
junction areas and perimeters (each on the side that it feeds) and keeping every extracted
capacitor. ``make extracted`` runs Magic through ``layout/extract.toml`` and writes the folded
netlists to ``build/folded/``, which both sign-off configurations simulate.

The folded netlist was checked once against the raw one, on the whole front end at tt (3.0 V,
1 mA, with the current limiter and the regulator of the landed design), with ``signoff sim``
and the ``stripes`` variable of ``signoff/babrect.toml``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Raw extraction
     - Folded
   * - rail_v (V)
     - 1.1993
     - 1.1993
   * - vrect_max_v (V)
     - 2.4020
     - 2.4019
   * - vrect_trough_v (V)
     - 2.1718
     - 2.1704
   * - t_rail_us
     - 7.282
     - 7.315
   * - t_release_us
     - 9.355
     - 9.355
   * - CPU time of the three front-end runs (plain, gap, -20 C)
     - 1874 s, the -20 C run stopped at 5.8 us
     - 802 s

The clamp testbench on both netlists gave 2.962 and 2.962 V at tt and 2.908 and 2.908 V at
ss_cold. At ff_hot the raw run stopped at 6.95 us, and the folded one gave 3.021 V. The limiter
margin was 89.6 against 89.4 deg at tt. All these runs were made on a machine shared with other
simulations, so the times compare the two netlists and not the budget.

Magic also gives each bar of a serpentine resistor as a device of its own: the limiter's six
rhigh resistors are 86 bars (40 in the hold resistor, 16, 14 and 8 in three others, 4 in each of
the last two), each a resistor model with its own ends, and the joints between them carry their
coupling capacitance. ``scripts/fold_stripes.py`` folds a resistor of more than eight bars into
eight sections of about equal length; a joint inside a section gives its capacitance to the
section's two ends in the proportion of the resistance on either side, and a joint between
sections stays a node, so the line's distributed capacitance stays distributed. The part of a
capacitance that would land on one node at both ends drops out: 1.1 fF of the limiter's 2.96 pF.
The three longest resistors become 24 sections, the other three keep their 16 bars: 40 resistors
in place of 86. One ``signoff sim`` of the clamp testbench at tt and 4.0 V on each netlist (commit
1d4bd7d with the number of sections varied, one run at a time):

.. list-table::
   :header-rows: 1

   * - Limiter resistors
     - vrect_max_v (V)
     - CPU of the run (s)
   * - every bar (86)
     - 3.0571
     - 51.8
   * - eight sections (40)
     - 3.0542
     - 38.8
   * - four sections (24)
     - 3.0462
     -
   * - two sections (12)
     - 3.023
     - 34.1

The error falls as the square of the number of sections; eight sections move the figure by 2.9 mV,
a hundredth of its 243 mV margin. On the whole front end at tt, 2.5 V and 2 mA (copies of the
``run.sp`` that signoff wrote, the two netlists run at once on an otherwise idle machine) a run took
161 s with every bar and 138 s with eight sections, and the figures moved by at most a hundredth
of their margins: vout_dip_mv 8.5777 against 8.5635, t_release_us 10.3859 against 10.3835,
vrect_max_v 2.41133 against 2.41109, rail_dev_pct 0.5848 against 0.5838.

Extracted against schematic
---------------------------

The three testbenches of ``signoff/core.toml`` were run once on the schematic
(``signoff sim signoff/core.toml rect clamp limiter_loop --schematic --samples 0``) and once on the
folded extraction (the same without ``--schematic``), at commit bc74709: the 60 pF reservoir, the
shunt pair on the coil terminals, and the rect testbench carrying the limiter. The schematic cells
carry no wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt schematic / extracted
     - ss_cold schematic / extracted
     - ff_hot schematic / extracted
   * - Efficiency at 2.5 V into 1 kOhm (%)
     - at least 60
     - 74.60 / 75.80
     - 76.13 / 76.79
     - 71.05 / 72.52
   * - vrect peak from carrier on, 4.0 V, no load, clamp testbench (V)
     - at most 3.3
     - 2.993 / 3.057
     - 3.184 / 3.023
     - 3.036 / 3.105
   * - Limiter loop margin while clamping (deg)
     - at least 45
     - 73.67 / 73.45
     - 66.57 / 66.49
     - 76.35 / 76.06
   * - Clamp level, 4.0 V behind 36 Ohm (V)
     - own row under mismatch, at most 3.13
     - 2.783 / 2.784
     - 2.777 / 2.778
     - 2.788 / 2.788

The extraction gains the rectifier 0.7 to 1.5 points of efficiency; the cause was not traced. With
the 0.5 nF reservoir it cost 0.1 point. The steady clamp
and the margin do not move. The first peak after carrier on moves by up to 0.16 V either way, as
it did with the single shunt, and stays 0.19 V or more under its limit.

Rule measures
-------------

``scripts/layout_rules.py`` measures two of the kit's rules on each GDS on its own: every part of
an N+ area outside a well within 20 um of a substrate tie (LU.b), and the space beside wide lines
on Metal1 to Metal5 and TopMetal2. It finds no violation in either cell. Its tests draw small
layouts with known distances.
