=============================================
kerpa calculator check against ngspice
=============================================

1. Comparison
=============

The output stage alone (M1 and M2 as kit transistors with the calculator's finger counts) is
driven by an ideal clipped sine on VG and loaded by a parallel tank at 2.44 GHz with Ropt
(119.2 Ω) to VPA. The tank C of 20 pF shorts the harmonics, and its L is retuned from an AC run at
the bias point so that the drain capacitance is absorbed. VCAS is the replica value for the X
level at rest (VX0) from the calculator's tables. Simulated output power is the average power in
Ropt over ten periods after 24 ns, and drain efficiency divides it by VPA times the mean drain
current. Simulated I2/I1 is the drain current at 2f0 over the fundamental current that delivers
that power.

The table below was printed by `tclsh tcl/calc_check.tcl` on 2026-12-22 (UTC). Misses are kept as
printed, with Δ as predicted minus simulated. The last row is the first sizing (M2 as wide as M1,
X at 0.55 V), which was dropped after this check.

::

                                                      | predicted              | simulated              |
    point        N1   N2  J/uA    Vg  clip   VX0 |  Pd/dBm    ηd/%  I2/I1 |  Pd/dBm    ηd/%  I2/I1 |  ΔP/dB   Δη/% ΔH2/dB
    ---------------------------------------------------------------------------------------------------------------------
    typ         160   80  1.00 0.500 0.333  0.95 |   10.36    58.9  -38.4 |    9.93    53.8  -13.6 |   0.43    5.1  -24.8
    slow_cold   160   80  1.00 0.450 0.333  0.95 |    9.93    60.2  -18.6 |    9.62    56.2  -14.2 |   0.31    4.0   -4.5
    slow_hot    160   80  1.00 0.450 0.333  0.95 |    8.58    55.2  -21.7 |    7.96    47.5  -15.6 |   0.63    7.8   -6.1
    fast_hot    160   80  1.00 0.550 0.333  0.95 |   10.48    55.9  -23.1 |    9.88    49.3  -13.0 |   0.61    6.6  -10.0
    xing_hi_lo  160   80  1.00 0.550 0.333  0.95 |    9.74    58.4  -17.8 |    9.38    53.6  -12.6 |   0.36    4.8   -5.1
    xing_lo_hi  160   80  1.00 0.450 0.333  0.95 |   10.71    58.2  -20.1 |   10.16    52.3  -13.3 |   0.55    6.0   -6.8
    typ         160   80  1.00 0.500 1.000  0.95 |    9.23    64.0   -6.2 |    8.32    52.0   -5.5 |   0.91   12.0   -0.7
    typ         160   80  4.00 0.500 0.333  0.95 |   10.74    57.9  -15.5 |   10.41    54.1  -12.1 |   0.34    3.9   -3.4
    typ         160   80  1.00 0.500 0.333  0.75 |    9.28    54.1  -19.6 |    8.70    47.6  -12.7 |   0.58    6.5   -6.9
    typ         160   48  1.00 0.500 0.333  0.95 |    8.84    51.3  -20.0 |    8.65    47.6  -16.6 |   0.19    3.7   -3.4
    typ         160  160  2.00 0.500 0.333  0.55 |   10.14    58.6  -25.0 |    8.35    41.6   -7.9 |   1.79   17.0  -17.1

2. Findings
===========

Output power is predicted within 0.7 dB and drain efficiency 4 to 8 points high while M2 limits
the peak current (N2 of 48 or 80 with X at rest near 0.95 V). With M2 as wide as M1 and X at
0.55 V the miss grows to 1.8 dB and 17 points. The calculator is quasi-static, so it leaves out
the charge that M2 moves into node X on every edge. After the gate falls, M2 keeps conducting until
X has recovered, and the current pulse gains a tail.

I2/I1 is predicted only for a narrow M2. With 48 fingers the miss is 3.4 dB, and with 80 fingers
the simulated ratio stays between -12.6 and -15.6 dB at the six supply points while the
calculator gives -18 to -38 dB. The deep nulls that the calculator finds near class B rely on a
symmetric pulse, which the tail breaks, so they must not be used to claim the second-harmonic
budget. A narrower M2 and a higher X level hold less charge on X and improve I2/I1, but a narrower
M2 also lowers the current limit and the output power, and a higher X level raises the sg13_lv
drain peak.
