.. ------------------------------------------------------------------------------
.. datasheet.rst -- kerpa power amplifier macro datasheet
.. ------------------------------------------------------------------------------

=========================================
kerpa 2.4 GHz switchable PA macro
=========================================

1. Description
==============

kerpa is a power-switchable 2.4 GHz power-amplifier macro for IHP SG13G2. It delivers at least
+6 dBm into 50 ohm from a 0 dBm drive as the transmit output of an IEEE 802.15.4 radio that sleeps
between packets. A resistive-feedback CMOS inverter turns the drive into a near-square gate swing,
which is AC-coupled to a common-source sg13_lv device (M1) under an sg13_hv cascode (M2) biased near
class B. The drain reaches the load through an off-core drain-feed inductor and a lumped L-match. A
replica of one M1 finger sets the gate bias from a 10 uA reference, a second replica on VPA sets
the cascode gate, and a power-down network clamps both gates while the macro sleeps. A
SystemVerilog sequencer on the 32 MHz clock raises READY once the bias has settled.

Every figure in this datasheet comes from the schematic: leaf cells netlisted from xschem, every
block as transistors, with junction areas and estimated wire loads. No figure comes from the model
or from an extracted layout yet, because neither exists.

2. Ports
========

The macro has the ports below. Every logic level is the core rail.

======  =========  ==================================================================
Port    Direction  Description
======  =========  ==================================================================
RFIN    input      2.40 to 2.48 GHz drive from a 50 ohm source, 0 dBm, AC-coupled
RFOUT   output     cascode drain, fed from VPA through the off-core inductor LD
EN      input      enable, active high, asynchronous, low is power-down
CLK     input      32 MHz clock, may run in power-down
IREF    input      10 uA into the pin, present within 0.1 us of EN rising, 0 while EN is low
READY   output     high once the bias has settled
VDD     supply     core rail, 1.08 to 1.32 V (driver, bias, power-down network, logic)
VPA     supply     output-stage rail, 1.62 to 1.98 V (VCAS replica; stage current through LD)
VSS     ground     common ground and substrate
======  =========  ==================================================================

The sequencer does not check IREF. READY follows a fixed count, so IREF must meet its timing.

3. Operation
============

EN low resets the sequencer at once and stops the clock at its input. The release of reset is
synchronised to CLK by two flops. The states are listed below.

=======  ===================  =======  ===========  =====  ===============================================
State    Length               bias_on  fast_charge  READY  Action
=======  ===================  =======  ===========  =====  ===============================================
OFF      while EN is low      0        0            0      VG and VCAS clamped, driver and replicas off
CHARGE   40 cycles (1.25 us)  1        1            0      clamps open, Rf bypassed, VCAS bypass charges
SETTLE   10 cycles (0.31 us)  1        0            0      filter holds, switch charge decays
ON       until EN falls       1        0            1      RF reaches the load
=======  ===================  =======  ===========  =====  ===============================================

READY rises 1.59 to 1.66 us after EN. The cascode gate carries a 10 pF RF bypass capacitor, which
the VCAS replica charges during CHARGE, so quiescent current ramps up with VBF before READY. RF
drive may be present from CHARGE on.

4. Electrical characteristics
=============================

The table gives each row of the specification at the four corners (typ: tt, 1.20 V, VPA 1.80 V,
25 C; slow_cold: ss, 1.08 V, 1.62 V, -40 C; slow_hot: ss, 1.08 V, 1.62 V, 85 C; fast_hot: ff,
1.32 V, 1.98 V, 85 C). Every figure is from the schematic, run on 2026-12-22 with
``signoff sim signoff/kerpa.toml BENCH --corner CORNER``. A blank cell was not run for that row.

=====================================  ==========  =======  =========  ========  ========  ========
Figure                                 Limit       typ      slow_cold  slow_hot  fast_hot  Bench
=====================================  ==========  =======  =========  ========  ========  ========
Output power, whole circuit (dBm)      >= 6        6.44     4.46       3.24      6.09      top
Deviation from 20 ns after READY (dB)  <= 1        0.015    0.016      0.019     0.016     top
Output power, bias held on (dBm)       >= 6        6.58     4.88       3.61      6.12      pa
Power-added efficiency (%)             >= 18       24.2     22.0       17.0      19.9      pa
Second harmonic (dBc)                  <= -30      -31.2    -29.6      -29.4     -29.1     pa
Active power, both rails (mW)          <= 30       17.7     12.6       11.7      19.6      pa
VDD rail power (mW)                                2.51     1.58       1.76      4.01      pa
VPA rail power (mW)                                15.16    11.03      9.90      15.55     pa
sg13_lv drain peak (V)                 <= 1.2      0.93     0.80       0.84      0.94      pa
sg13_hv drain-source peak (V)          <= 3.3      2.02     1.75       1.59      2.13      pa
Least Rollett K, 0.1 to 10 GHz         > 1         21.7     41.6       31.8      24.0      sparam
Greatest abs(Delta), 0.1 to 10 GHz     < 1         0.997    0.997      0.997     0.997     sparam
Driver peaking (dB)                    <= 2        0.02     2.68       1.14      0.55      loop
Enable to READY (us)                   <= 2        1.654    1.654      1.654     1.654     wakeup
Bias error at READY (%)                <= 2        0.063    0.026      0.045     0.086     wakeup
Bias error at the end of CHARGE (%)                0.109    0.087      0.083     0.187     wakeup
Driver start-up (us)                   <= 2        0.181    0.163      0.169     0.204     wakeup
Power-down current, both rails (uA)    <= 10                                     2.33      pdn
VCAS replica loop phase margin (deg)   >= 45       100.0    none       none      92.6      biasloop
VCAS replica loop gain at DC (dB)                  16.7     -7.1       -10.6     36.4      biasloop
VCASR at rest (V)                                  1.572    1.559      1.554     1.492     biasloop
=====================================  ==========  =======  =========  ========  ========  ========

With ten mismatch samples at typ the pa bench gives 6.24 to 6.91 dBm, 23.4 to 24.8 % PAE and
-33.7 to -29.6 dBc. At the supply crossings (typ process) it gives -33.5 dBc at VDD 1.32 V with
VPA 1.62 V, and -28.6 dBc with +6.25 dBm at VDD 1.08 V with VPA 1.98 V.

The VCAS replica's loop is opened at VCASFB with Tian's probe, at quiescent bias with the 10 pF
bypass behind the release switch (biasloop). At slow_cold and slow_hot its gain stays below 0 dB at
every frequency, so it has no crossover and no phase margin, and VCAS follows VPA 61 and 66 mV below
it. At the supply crossings (typ process) the margin is 93.0 degrees with a crossover at 1.13 MHz
at VDD 1.08 V with VPA 1.98 V, and VDD 1.32 V with VPA 1.62 V gives no crossover (-2.5 dB at DC).

Output power, second harmonic and PAE miss their limits at the slow corners, the second harmonic
at every corner but typ, and the driver's peaking at slow_cold. The replica loop's phase margin
has no value at the slow corners. These rows stand in ``signoff/pending`` with their figures.

The whole circuit at typ is shown below from EN rising, with RF from SETTLE on (top bench).

.. image:: top_typ.png

Two periods of the output stage at typ follow (pa bench). M1 turns on with VG near 0.45 V and its
drain X falls near ground while RFOUT swings from 0.4 to 2.9 V.

.. image:: pa_typ.png

The pa bench presets the driven bias before it reads. When the drive starts, the mean level of the
driver output shifts and Cc draws the difference from Cf, which then recovers through Rf in about
4 us. Two short passes of 30 ns find the driven mean of the driver output and the replica's level,
and the read pass starts with Cc, VG and VBF at those levels. VBF then stays within 1.4 to 2.4 mV
of its start (row bias_step, 2 mV, listed as open at typ and fast_hot). Without the preset the same
bench read VBF 14.5 mV low at typ and 0.18 dB less output power. The top bench starts RF in SETTLE
and reads the bias as it is, so its final level lies within about 0.2 dB of the settled one.

5. Blocks
=========

The macro contains the leaf cells below, each an xschem schematic in ``xschem/``, and the levels
above in ``netlist/``.

=============  ===================================================================================
Block          Contents
=============  ===================================================================================
kerpa_driver   lv inverter (pMOS 180/0.13 um, nMOS 72/0.13 um), Rfb 297 ohm (rppd), Cin 0.29 pF,
               Cc 7.35 pF (cap_cmim), header 640/0.3 um mirrored 320:1 from IBD, 5 pF on the header
kerpa_pa       M1 160 fingers of 2/0.13 um (sg13_lv), M2 96 fingers of 4/0.45 um (sg13_hv),
               Rg 2.1 kohm (rhigh), 10 pF RF bypass on VCAS
kerpa_bias     IREF mirrors, replica of one M1 finger at 10 uA, Rf 296 kohm (rhigh) and Cf 5.8 pF,
               VCAS replica on VPA holding its sg13_lv drain near 0.68 V, with its loop closed
               outside the cell (port VCASFB joined to VCASR in kerpa_analog)
kerpa_pdn      sg13_hv clamps on VG and VCAS, transmission gate across Rf, VCAS release switch with a
               level shifter to VPA
kerpa_core     kerpa_driver and kerpa_pa (netlist/kerpa_core.spice)
kerpa          core, bias, power-down network, sequencer and kit input and output cells
=============  ===================================================================================

The off-core network (``bench/inc/network.inc``) is LD 7.5 nH from VPA to RFOUT, CM 1.0 pF to
ground, and LM 7.2 nH in series with CB 1.6 pF to the load. Inductors have Q = 10 and capacitors
Q = 50 at 2.44 GHz. With the stack's 0.20 pF on RFOUT the calculator gives 115 ohm in series with
-25 ohm at RFOUT, 69.5 % network efficiency and 17.4 dB of 2f0 rejection for it
(``tclsh tcl/calculator.tcl design``).

6. Verification
===============

Each row has one bench, a plain ngspice deck in ``bench/``, and ``tcl/post.tcl`` measures the
waveforms that it writes. The sequencer runs as its RTL through d_cosim with Icarus in wakeup and
top, and as its Yosys netlist of sg13g2 cells, simulated as transistors, in pdn. CPU times are for
one run at typ on one core.

========  ==========================================================  ======
Bench     Circuit and stimulus                                        CPU
========  ==========================================================  ======
pa        core, bias and network held on, 0 dBm, bias preset          40 s
sparam    same without drive, two-port .sp from 0.1 to 10 GHz         1.3 s
loop      same, AC from the 50 ohm source to the driver output        1.3 s
biasloop  same, VCAS replica loop opened at VCASFB, 1 Hz to 10 GHz    0.5 s
wakeup    whole macro, EN step, no RF, 10 us                          45 s
top       whole macro, RF from 1.4 us after EN to 0.2 us after READY  294 s
pdn       whole macro, gate-level sequencer, EN low, CLK running      41 s
logic     sequencer bench on the RTL and on the Yosys netlist         1 s
========  ==========================================================  ======

The sizing method of the output stage follows "Normalized Nonlinear Semiempirical MOST Model Used
in Monolithic RF Class A-to-C PAs" (Circuits, Systems, and Signal Processing, 2020). Its tables,
calculator and check against ngspice are described in ``doc/calc_check.rst``.
