.. ------------------------------------------------------------------------------
.. calc_check.rst -- output-stage calculator and its check against ngspice
.. ------------------------------------------------------------------------------

==============================================
kerpa output-stage calculator and its check
==============================================

1. Calculator
=============

The output stage is sized with the normalized semiempirical large-signal MOS model of "Normalized
Nonlinear Semiempirical MOST Model Used in Monolithic RF Class A-to-C PAs" (Circuits, Systems, and
Signal Processing, 2020). Device characteristics are stored per unit finger in look-up tables at
each corner, and the stage figures are computed from them and checked against electrical simulation.
``make tables`` writes the tables into ``build/tables``, and ``tclsh tcl/calculator.tcl design``
predicts the built design at its six supply points.

The tables below are made for every corner of ``signoff/kerpa.limits.toml``.

===========================  =================================================================
File                         Contents
===========================  =================================================================
``CORNER_lv.tbl``            drain current per W/L of one lv finger against VGS and VDS
``CORNER_hv.tbl``            the same for one hv finger at VSB 0.5 V (quasi-static model)
``CORNER_hv_vsbV.tbl``       the hv finger at VSB of 0 to 1.25 V in six steps
``CORNER_lv_cap_vsbV.tbl``   dQ/dV between gate and drain of one lv finger, against VGS and
                             VDS
``CORNER_hv_cap_vsbV.tbl``   dQ/dV between gate, source and drain of one hv finger, at VSB of
                             0, 0.5 and 1.0 V
``CORNER_rg.tbl``            gate resistance of an instance as a fixed part and a part over
                             the finger count, and the bulk resistance of one hv finger
``driver_POINT.tbl``         gate waveform on VG (five harmonics), driver supply power and
                             power taken from the 50 ohm source, for 80 to 320 M1 fingers and
                             bias densities of 1, 4 and 12 uA/um
===========================  =================================================================

The charges come from the terminal admittances of one finger at 1 GHz. The finger's own gate
resistance is taken out of the admittance matrix, and the outer fringe capacitance, which the kit
gives once an instance, is taken off the gate rows, so that the tables hold one finger of a wide
array. The driver tables come from ``tcl/characterize_driver.tcl``, which simulates the netlisted
driver (``build/xschem/kerpa_driver.spice``) loading M1 in a stack of the design's M2 to M1 ratio on
the off-core network, with the bias held by ideal sources.

For a size (N1, N2, bias density and the replica's X level at rest) and a supply point,
``tcl/calculator.tcl`` takes these steps:

1. VGQ follows from the bias density at the X level at rest, and VCAS from the replica, one finger
   of each device at that X level with the hv bulk on VSS.
2. The gate waveform comes from the driver table of that supply point, linear in N1 and VGQ.
3. One period of the stack is integrated in the time domain on 128 steps. The states are node X,
   M2's internal gate behind its gate resistance, M2's body and the Ccas node. The currents come
   from the tables with M2's body bias equal to X less the body voltage, and every terminal charge
   is counted, also at RFOUT. The wire loads of ``kerpa_pa`` (30 fF on X, 50 fF on RFOUT) and Ccas
   with 1 kohm of replica behind it are included.
4. The drain voltage at f0, 2f0 and 3f0 is the network's impedance times the drain current, and its
   mean is VPA less the DC drop in the loss resistance of LD. The network is LD, CM, LM and CB of
   ``bench/inc/network.inc`` with their Q as series resistance at f0, and the drain harmonics are
   found by damped fixed-point steps.
5. Load power and H2 follow from the network's transfer to the 50 ohm load. PAE counts VPA, the
   driver's VDD power from the table and 0.4 mW of bias, replicas and logic.

Two features of the kit's sg13_hv model set much of the result. Its gate resistance has a fixed part
of 35 ohm an instance, so the 96 fingers of M2 share 35.2 ohm. Its bulk resistance grows with the
finger count (1 kohm a finger), so at 2.44 GHz the body of a wide M2 floats on its junctions and
only its mean sits at VSS. The model carries both.

With the network of ``bench/inc/network.inc`` and the stack's 0.20 pF on RFOUT, the calculator gives
115 ohm in series with -25 ohm at RFOUT, 69.5 % network efficiency and 17.4 dB of 2f0 rejection.
``tclsh tcl/calculator.tcl design`` takes 4.5 s of CPU for the six supply points.

2. Check
========

``make calc-check`` (``tclsh tcl/calc_check.tcl``) simulates each row of a sample in ngspice and
compares it with the calculator at the load. The deck of a row is written from the netlisted driver,
the netlisted ``kerpa_pa`` with M1 and M2 set to the row's finger counts, the RF source of
``bench/inc/sources.inc`` (0 dBm at 2.44 GHz) and the network of ``bench/inc/network.inc``, or that
network with other element values where the row names a load line. VBF, VCAS (through 1 kohm) and
the driver's 10 uA are ideal sources at the calculator's values, so that the deck sees the bias that
the calculator assumes. Cc is preset to the driver's driven mean from a first 8 ns pass, and ten
periods are read from 9.9 ns.

The figures of a row are measured as follows.

==========  ======================================================================================
Figure      Measurement
==========  ======================================================================================
PL          fundamental of the load voltage, in 50 ohm
PAE         PL less the power taken from the source, over the DC power of VPA and VDD
I2/I1       second over first harmonic of the current from the network into RFOUT
H2          second over first harmonic of the load voltage
==========  ======================================================================================

The sample holds the built design (160 M1 and 96 M2 fingers, 5 uA/um, X at 0.68 V at rest) at its
six supply points, nine other sizes on the network as built, with 80 to 320 M1 fingers, 48 to 240 M2
fingers, 1 to 10 uA/um and X at 0.55 to 0.95 V, and three rows of two sizes from the sizing grid on
their retuned networks (section 4). The check fails when a target is missed.

3. Results
==========

The table below was printed by ``make calc-check`` on 2026-12-23, in 89 s of CPU on one core of an
AMD EPYC machine, after ``make tables`` (263 s of CPU). The difference is taken as predicted less
simulated, and every row is kept as printed.

::

                                        | predicted                    | simulated                    | predicted less simulated
    point       N1  N2    J  VX0 Ropt | PL/dBm PAE/%  I2/I1 H2/dBc | PL/dBm PAE/%  I2/I1 H2/dBc |   ΔPL  ΔPAE   ΔI2   ΔH2
    ---------------------------------------------------------------------------------------------------------------------
    typ        160  96  5.0 0.68    - |   6.13  23.5  -14.8  -30.1 |   6.13  23.2  -14.1  -29.5 |  0.01   0.3  -0.7  -0.7
    slow_cold  160  96  5.0 0.68    - |   5.25  23.8  -15.0  -30.3 |   5.07  22.7  -14.4  -29.8 |  0.18   1.1  -0.5  -0.5
    slow_hot   160  96  5.0 0.68    - |   3.76  18.0  -14.0  -29.4 |   3.64  17.3  -13.5  -28.8 |  0.12   0.7  -0.6  -0.6
    fast_hot   160  96  5.0 0.68    - |   5.07  17.6  -12.7  -28.1 |   5.06  17.5  -12.0  -27.4 |  0.01   0.1  -0.7  -0.7
    xing_hi_lo 160  96  5.0 0.68    - |   5.96  23.3  -17.5  -32.9 |   5.92  22.8  -16.6  -32.0 |  0.04   0.4  -0.9  -0.9
    xing_lo_hi 160  96  5.0 0.68    - |   5.57  21.0  -12.9  -28.3 |   5.53  20.6  -12.3  -27.7 |  0.04   0.4  -0.6  -0.6
    typ        160  96  1.0 0.65    - |   3.19  15.5  -10.4  -25.8 |   3.13  15.2   -9.9  -25.2 |  0.06   0.3  -0.6  -0.6
    typ        160  96 10.0 0.68    - |   7.08  25.6  -21.5  -36.8 |   7.08  25.2  -20.4  -35.7 |  0.00   0.3  -1.1  -1.1
    typ        160  48  2.0 0.95    - |   5.24  21.9  -11.2  -26.5 |   5.02  21.1  -10.8  -26.2 |  0.22   0.8  -0.4  -0.4
    typ        160 160  5.0 0.55    - |   5.01  18.4  -14.9  -30.3 |   5.15  18.6  -14.0  -29.4 | -0.15  -0.2  -0.9  -0.9
    slow_hot   240 144  5.0 0.68    - |   4.23  17.7  -15.9  -31.2 |   4.00  16.7  -15.1  -30.5 |  0.22   1.0  -0.8  -0.8
    slow_cold  320 192  5.0 0.68    - |   4.17  17.0  -17.1  -32.4 |   3.87  15.9  -16.4  -31.8 |  0.30   1.1  -0.6  -0.6
    fast_hot    80  48  5.0 0.68    - |   1.07   9.6  -10.4  -25.8 |   1.20   9.9  -10.0  -25.3 | -0.14  -0.3  -0.5  -0.5
    slow_hot   320 240  3.0 0.80    - |   1.81  10.0  -13.9  -29.3 |   1.46   9.3  -13.4  -28.8 |  0.35   0.7  -0.5  -0.5
    xing_lo_hi 240  96  8.0 0.60    - |   6.27  21.0  -19.4  -34.8 |   6.38  21.4  -17.4  -32.8 | -0.11  -0.4  -2.0  -2.0
    slow_hot   280 192 10.0 0.60  100 |   5.50  19.3  -23.2  -34.6 |   5.69  19.3  -23.2  -34.6 | -0.19  -0.1  -0.0  -0.0
    fast_hot   280 192 10.0 0.60  100 |   7.28  20.0  -20.6  -32.0 |   7.46  20.4  -19.6  -31.0 | -0.17  -0.4  -0.9  -1.0
    typ        200 128  8.0 0.60   70 |   6.12  18.3  -15.3  -28.8 |   6.34  18.8  -14.6  -28.1 | -0.22  -0.5  -0.7  -0.7

    pout_error_db = 0.35
    pae_error_pct = 1.1
    i2_error_db = 2.0
    h2_error_db = 2.0
    target pout within 1.0 dB: met
    target i2   within 3.0 dB: met

Over the sample the calculator is within 0.35 dB of the simulated output power at the load, within
1.1 points of PAE and within 2.0 dB of I2/I1 and of H2, against targets of 1 dB of output power and
3 dB of I2/I1. I2/I1 is predicted 0.5 to 1 dB low on most rows, and 2 dB low on the row where it
lies near -17 dB. The built design is predicted within 0.2 dB at all six supply points.

Against the pa bench, which has the real bias network, the same predictions differ by -0.5 dB at
typ, +0.4 dB at slow_cold, +0.2 dB at slow_hot, -1.1 dB at fast_hot, 0.0 dB at VDD 1.32 V with VPA
1.62 V and -0.7 dB at VDD 1.08 V with VPA 1.98 V (pa figures from ``signoff sim`` of 2026-12-22).
The check deck holds the calculator's bias, so these differences come from the bias network's
operating point and not from the stage model.

3.1 What sets the simulated I2/I1
---------------------------------

``make calc-check`` also simulates the built design at typ with one part changed at a time, and
predicts the variants that the calculator can take. It printed the table below in the same run.

::

                                                 simulated                        | predicted
    variant                                       PL/dBm   I2/I1  H2/dBc   I0/mA |  PL/dBm   I2/I1  H2/dBc   I0/mA
    --------------------------------------------------------------------------------------------------------------
    as built                                        6.13   -14.1   -29.5    7.80 |    6.13   -14.8   -30.1    7.69
    0.3 pF more on X                                6.01   -14.3   -29.7    7.88 |
    M2 as 96 one-finger devices                     6.99   -14.5   -29.8    8.67 |
    as above, 34.6 ohm put back in its gate         6.30   -14.5   -29.9    8.11 |
    VG forced: driver's 5 harmonics                 6.25   -14.5   -29.9    7.94 |    6.13   -14.8   -30.1    7.69
    VG forced: fundamental only                     6.06   -11.1   -26.5    7.37 |    5.92   -11.2   -26.6    7.10
    VG forced: clipped sine, 44 ps edges            7.36   -24.3   -39.7    9.47 |    7.23   -24.9   -40.3    9.15
    as above, M2 as 96 one-finger devices           8.19   -24.1   -39.5   11.01 |

The shape of the drive sets I2/I1. The driver does not give a near-square drive. Its VG waveform is
close to a sine of 0.31 to 0.46 V with a second harmonic 16 to 17 dB below it, which makes the
falling edge faster than the rising one (10 to 90 % in 84 to 93 ps against 114 to 127 ps). Near
class B a pure sine gives I2/I1 of -11 dB, the driver's second harmonic takes it to -14 dB, and the
clipped sine with 44 ps edges that the quasi-static sizing assumed would give -24 dB and H2 of -40
dBc. The stack itself moves I2/I1 by less than 0.5 dB in every variant. 0.3 pF more on node X moves
it by 0.2 dB, and M2's gate resistance and floating body by 0.4 dB. Their cost is output power,
since the 35 ohm of M2's gate resistance takes 0.7 dB, and the bulk network and fringe that the kit
gives once an instance a further 0.2 dB. The calculator follows the drive and the stack in each
variant that it can take, within 0.2 dB of output power and 0.7 dB of I2/I1.

The earlier check of this document drove VG with that ideal clipped sine and loaded the stack with
an ideal tank, and found I2/I1 of -12 to -14 dB against -17 to -31 dB from the quasi-static
calculator of that time. The present check replaces both with the real driver and network, and the
calculator carries the charges, M2's gate resistance and body, and the driver's waveform.

4. Sizing with the calculator
=============================

``make calc-grid`` (``tclsh tcl/calculator.tcl grid``, 266 s of CPU) judges 675 sizes, which combine
N1 of 160 to 320 in steps of 40, N2 of 96, 128, 160, 192 and 240, bias densities of 5, 8 and 10
uA/um, X at rest of 0.55, 0.60 and 0.68 V, and load lines of 70, 85 and 100 ohm. Each load line gets
the network of the most 2f0 rejection among LD of 4 to 9 nH and CB of 0.8 to 2.5 pF, with LM and CM
solved for a real load at RFOUT with the stack's drain capacitance and at least 68 % network
efficiency. A size must give at least +6.5 dBm and 20 % PAE at the load at slow_hot and slow_cold,
H2 of -32 dBc or less at all six supply points and at most 27 mW of active power at typ. A size
whose VCAS at a slow corner would lie above the built design's (1.62 V at slow_cold, 1.59 V at
slow_hot) is refused, because the replica sits on VPA and has no more headroom there.

No size meets every target. 150 sizes are refused for VCAS, and each of the other 525 misses first
on output power at slow_hot. The grid's full list is written to ``build/calc/grid.txt``. The five
with the most power at slow_hot all sit at the grid's highest density, X at 0.60 V and 100 ohm. The
calculator predicts the following for the best of them, N1 280 and N2 192 (LD 6.0 nH, CM 0.85 pF, LM
8.0 nH, CB 1.0 pF).

::

    point        VDD   VPA   VGQ  VCAS   Vg1  rise  I0/mA PL/dBm H2/dBc  I2/I1  ηd/% PAE/% Pdc/mW vxmax vdshv
    typ         1.20  1.80 0.535 1.489 0.322   129  11.44   7.72  -33.7  -22.3  28.8  23.5  23.93  0.99  2.07
    slow_cold   1.08  1.62 0.626 1.574 0.195   107   9.74   6.31  -34.7  -23.4  27.1  22.5  17.88  0.94  1.76
    slow_hot    1.08  1.62 0.559 1.561 0.238   120   9.26   5.50  -34.6  -23.2  23.7  18.8  17.37  0.94  1.63
    fast_hot    1.32  1.98 0.440 1.401 0.331   133  10.86   7.28  -32.0  -20.6  24.9  19.7  25.92  0.98  2.19
    xing_hi_lo  1.32  1.62 0.535 1.494 0.366   130  11.52   7.46  -37.1  -25.7  29.9  23.2  22.75  0.99  1.84
    xing_lo_hi  1.08  1.98 0.535 1.485 0.262   125  10.75   7.34  -31.6  -20.2  25.5  21.5  23.88  0.97  2.22

The other four of the five are N1 280 with N2 160, N1 240 with N2 192 and 160, and N1 320 with N2
192, at 5.41 to 5.46 dBm and 18.2 to 19.3 % PAE at slow_hot. For comparison, the built design is
predicted at +3.76 dBm and 17.4 % at slow_hot. The check of section 3 simulated the best size at
slow_hot and fast_hot on its network: +5.69 dBm with 19.3 % PAE (without the 0.4 mW of bias) at
slow_hot, and H2 of -31.0 dBc at fast_hot.

The binding limit is the driver at VDD 1.08 V. Its amplitude on VG falls from 0.35 V with the built
M1 to 0.24 V with 280 fingers at slow_hot and to 0.20 V at slow_cold, so at the same bias the stack
of 280 and 192 fingers gains only 1.2 dB over 160 and 96 at slow_hot, and a higher bias density adds
power at the cost of PAE. Within the grid the best size stays 1.0 dB short of +6.5 dBm and 1.2
points short of 20 % PAE at slow_hot, with 24 mW of active power at typ and H2 of -32.0 dBc at
fast_hot and -31.6 dBc at VDD 1.08 V with VPA 1.98 V. No size of the grid reaches 20 % PAE at
slow_hot, and the most is 19.8 % (N1 200, N2 160) at +5.40 dBm.

5. Limits of the calculator
===========================

The driver tables are taken with the design's M2 to M1 ratio and X level, so for other stacks the
gate waveform is an estimate. The sample's rows with other ratios and X levels stay within 0.35 dB
of output power and 2.0 dB of I2/I1. VGQ must lie within the bias range of the driver table, which
holds densities up to 12 uA/um at X of 0.68 V, and N1 within 80 to 320 fingers. A prediction outside
them fails. The replica's VCAS is that of one finger of each device, so the stack's own X level at
rest lies somewhat below the X level named for it when N1 exceeds N2. The check holds the bias with
ideal sources, so the bias network's own spread over the corners is not part of these figures.

