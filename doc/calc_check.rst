=============================================
kerpa calculator check against ngspice
=============================================

1. Comparison
=============

The output stage alone (M1 and M2 as kit transistors with the calculator's finger counts) is
driven by an ideal clipped sine on VG and loaded by a parallel tank at 2.44 GHz with Ropt
(119.4 Ω) to VPA. The tank C of 20 pF shorts the harmonics, and its L is retuned from an AC run at
the bias point so that the drain capacitance is absorbed. VCAS is the replica value for the X
level at rest (VX0) from the calculator's tables. Simulated output power is the average power in
Ropt over ten periods after 24 ns, and drain efficiency divides it by VPA times the mean drain
current. Simulated I2/I1 is the drain current at 2f0 over the fundamental current that delivers
that power.

The table below was printed by `tclsh tcl/calc_check.tcl` on 2026-12-22 (UTC). Misses are kept as
printed, with Δ as predicted minus simulated. The first six rows are the chosen sizing. The rows
with X at 0.95 V need VCAS above VPA at the slow corners, and the last row is the first sizing (M2
as wide as M1, X at 0.55 V), which was dropped after this check.

::

                                                      | predicted              | simulated              |
    point        N1   N2  J/uA    Vg  clip   VX0 |  Pd/dBm    ηd/%  I2/I1 |  Pd/dBm    ηd/%  I2/I1 |  ΔP/dB   Δη/% ΔH2/dB
    ---------------------------------------------------------------------------------------------------------------------
    typ         160   96  1.00 0.500 0.333  0.65 |    8.91    52.2  -18.2 |    8.07    43.8  -11.5 |   0.84    8.4   -6.7
    slow_cold   160   96  1.00 0.450 0.333  0.65 |    9.23    58.8  -24.9 |    8.64    52.0  -11.5 |   0.59    6.8  -13.4
    slow_hot    160   96  1.00 0.450 0.333  0.65 |    6.57    44.7  -16.7 |    5.75    36.4  -13.2 |   0.82    8.3   -3.5
    fast_hot    160   96  1.00 0.550 0.333  0.65 |    7.88    42.3  -17.3 |    7.08    35.1  -12.3 |   0.80    7.3   -5.0
    xing_hi_lo  160   96  1.00 0.550 0.333  0.65 |    8.66    55.2  -23.1 |    7.98    47.1  -11.8 |   0.68    8.1  -11.4
    xing_lo_hi  160   96  1.00 0.450 0.333  0.65 |    8.77    47.4  -16.1 |    7.87    39.5  -11.4 |   0.90    7.9   -4.7
    typ         160   96  1.00 0.500 1.000  0.65 |    7.48    51.6   -6.7 |    6.07    38.4   -5.5 |   1.41   13.2   -1.2
    typ         160   96  4.00 0.500 0.333  0.65 |    9.95    56.2  -35.1 |    9.29    49.1  -11.7 |   0.66    7.2  -23.4
    slow_hot    160   80  1.00 0.450 0.333  0.95 |    8.58    55.3  -21.8 |    7.96    47.5  -15.6 |   0.62    7.8   -6.2
    typ         160   48  1.00 0.500 0.333  0.95 |    8.84    51.4  -20.0 |    8.65    47.6  -16.6 |   0.19    3.7   -3.4
    typ         160  160  2.00 0.500 0.333  0.55 |   10.14    58.6  -25.2 |    8.36    41.6   -7.9 |   1.78   17.0  -17.3

2. Findings
===========

Output power is predicted 0.6 to 0.9 dB high and drain efficiency 7 to 8 points high at the six
supply points. With M2 as wide as M1 the miss grows to 1.8 dB and 17 points, and with a narrow M2
on a high VCAS it falls to 0.2 dB and 4 points. The calculator is quasi-static, so it leaves out
the charge on node X, about 0.8 pF at typ with M1 on and mostly the gate of M2. M2 moves this
charge on every edge, which costs the efficiency that the table lookup promises. A node-X
capacitance of 0.8 pF in the period loop brings power and efficiency at slow_hot within 0.2 dB and
1 point of the simulation, but it leaves I2/I1 unchanged.

I2/I1 is not predicted. At the six supply points the simulated ratio lies between -11.4 and
-13.2 dB, while the calculator gives -16 to -25 dB. The deep nulls that the calculator finds near
class B rely on a symmetric current pulse and are not seen in simulation, so they must not be used
to claim the second-harmonic budget. Only a narrow M2 on a high VCAS (48 fingers, X at 0.95 V)
comes within 3.4 dB. Under sine drive the ratio is -5.5 dB, as expected for this device. The
source of the extra second harmonic under near-square drive is not yet modelled.
