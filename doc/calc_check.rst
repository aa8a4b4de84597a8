.. ------------------------------------------------------------------------------
.. calc_check.rst -- calculator predictions against ngspice
.. ------------------------------------------------------------------------------

=============================================
kerpa calculator check against ngspice
=============================================

1. Comparison
=============

The output stage alone (M1 and M2 as kit transistors with the calculator's finger counts) is
driven by an ideal clipped sine on VG and loaded by a parallel tank at 2.44 GHz with the Ropt of
the off-core network to VPA. The tank C of 20 pF shorts the harmonics, and its L is retuned from an
AC run at the bias point so that the drain capacitance is absorbed. VCAS is the replica value for
the X level at rest (VX0) from the calculator's tables. Simulated output power is the average power
in Ropt over ten periods after 24 ns, and drain efficiency divides it by VPA times the mean drain
current. Simulated I2/I1 is the drain current at 2f0 over the fundamental current that delivers
that power.

The table below was printed by ``make calc-check`` (``tclsh tcl/calc_check.tcl``, 21 s of CPU on
one core) on 2026-12-22. The first six rows are the built design at its six supply points: 160 M1
and 96 M2 unit fingers, 5 uA/um of bias, 0.41 V of gate drive at VDD 1.2 V (the amplitude that the
driver delivers on the pa bench at typ) and X at 0.68 V at rest. The other rows are earlier
sizings. Misses are kept as printed, with the difference taken as predicted less simulated.

::

                                                      | predicted              | simulated              |
    point        N1   N2  J/uA    Vg  clip   VX0 |  Pd/dBm    ηd/%  I2/I1 |  Pd/dBm    ηd/%  I2/I1 |  ΔP/dB   Δη/% ΔH2/dB
    ---------------------------------------------------------------------------------------------------------------------
    typ         160   96  5.00 0.410 0.333  0.68 |    9.98    52.5  -20.6 |    9.20    45.7  -12.5 |   0.78    6.8   -8.1
    slow_cold   160   96  5.00 0.369 0.333  0.68 |    9.99    57.4  -28.3 |    9.44    52.1  -13.1 |   0.55    5.3  -15.1
    slow_hot    160   96  5.00 0.369 0.333  0.68 |    7.99    46.7  -19.0 |    7.15    39.2  -14.2 |   0.84    7.5   -4.9
    fast_hot    160   96  5.00 0.451 0.333  0.68 |    9.45    45.2  -18.9 |    8.58    38.4  -12.8 |   0.87    6.8   -6.1
    xing_hi_lo  160   96  5.00 0.451 0.333  0.68 |    9.65    54.7  -31.1 |    9.02    48.5  -12.9 |   0.63    6.2  -18.2
    xing_lo_hi  160   96  5.00 0.369 0.333  0.68 |    9.92    48.3  -17.4 |    9.05    41.5  -12.4 |   0.88    6.8   -5.0
    typ         160   96  1.00 0.500 0.333  0.65 |    8.37    44.7  -16.7 |    7.62    38.3  -11.9 |   0.75    6.4   -4.8
    typ         160   96  1.00 0.500 1.000  0.65 |    6.79    43.1   -6.6 |    5.53    33.2   -5.6 |   1.26    9.9   -1.0
    typ         160   96  4.00 0.500 0.333  0.65 |    9.83    51.4  -21.6 |    9.07    44.5  -12.4 |   0.76    6.8   -9.2
    slow_hot    160   80  1.00 0.450 0.333  0.95 |    8.47    50.3  -17.1 |    7.77    43.2  -14.3 |   0.70    7.2   -2.8
    typ         160   48  1.00 0.500 0.333  0.95 |    8.46    45.0  -17.4 |    8.30    42.1  -15.5 |   0.16    2.9   -1.9
    typ         160  160  2.00 0.500 0.333  0.55 |   10.01    53.3  -18.6 |    8.07    37.8   -9.0 |   1.94   15.5   -9.6

2. Findings
===========

Output power is predicted 0.5 to 0.9 dB high and drain efficiency 5 to 8 points high while M2 limits
the peak current. With M2 as wide as M1 and X at 0.55 V the miss grows to 1.9 dB and 16 points. The
calculator is quasi-static, so it leaves out the charge that M2 moves into node X on every edge.
After the gate falls, M2 keeps conducting until X has recovered, and the current pulse gains a
tail.

I2/I1 is not predicted. The simulated ratio stays between -12.4 and -14.2 dB at the six supply
points of the built design, while the calculator gives -17 to -31 dB. The deep nulls that the
calculator finds near class B rely on a symmetric pulse, which the tail breaks, so they must not be
used to claim the second-harmonic budget of -17 dB. The second harmonic at the load then rests on
the network's 18 dB of 2f0 rejection, which gives about -30 dBc and no margin. A node-X charge term
in the calculator is the next step of the sizing method.
