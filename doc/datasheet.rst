babrect datasheet
=================

babrect is a 13.56 MHz wireless-power front end in IHP SG13G2. A cross-coupled bridge of sg13_hv
devices rectifies the carrier of a series-tuned receive coil into a 0.5 nF on-chip reservoir
(vrect). A shunt limiter keeps vrect at or below 3.3 V, a low-dropout regulator with a PMOS pass
device and a 1 nF on-chip output capacitor makes the 1.20 V rail (vout) for the chip's logic, and a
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

@@RESULTS@@

Quiescent current and area
--------------------------

The quiescent current row above is the current drawn from the carrier at 2.5 V peak with no load
at typical, in the front-end testbench, where vrect settles near 1.95 V. The model's regulator
testbench measures its draw at a DC vrect of 2.5 V and gives 81.7 uA (model record); the model
takes that figure as a constant draw at every vrect.

=======================  ==================================  ==========  ======================
Part                     Size                                Area (mm2)  Source
=======================  ==================================  ==========  ======================
rectifier                97.0 um by 87.1 um                  0.0084      drawn (layout record)
limiter                  342.9 um by 307.4 um                0.105       drawn (layout record)
reservoir, 0.5 nF        63 cap_cmim units of 73 um by 73 um 0.336       schematic, plate area
output capacitor, 1 nF   125 units of 73 um by 73 um         0.666       schematic, plate area
bias, erramp, regulator, por  not drawn                      ..          schematic
=======================  ==================================  ==========  ======================

The capacitor areas are the MIM plate areas of the schematic's units, without spacing or wiring.
The bias, amplifier, regulator and reset blocks are not drawn, so their area is not known.

Efficiency and optimum loads
----------------------------

The efficiency map and the optimum loads come from the real-number model at typical, with
transistor points from the rect testbench on the extracted rectifier. Their records, with the
runs that made them, are ``doc/efficiency_map.rst`` and ``doc/optimum_load.rst``; the model and
its differences from the transistors are described in ``doc/model.rst``.

@@OPTIMUM@@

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
