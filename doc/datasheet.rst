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
