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
between packets. A resistive-feedback CMOS inverter, whose pMOS is biased by a mirror from the
bias block, turns the drive into a near-square gate swing, which is AC-coupled to a common-source
sg13_lv device (M1) under an sg13_hv cascode (M2) biased near class B. The drain reaches the load
through an off-core drain-feed inductor and a lumped L-match. A replica of eight M1 unit fingers
sets the gate bias from a 10 uA reference through an RC filter, a regulator on VPA holds the
cascode gate, and a power-down network clamps both gates while the macro sleeps and until the
sequencer releases the output. A SystemVerilog sequencer on the 32 MHz clock raises READY once
the bias has settled.

Each figure below says whether it comes from the schematic (leaf cells netlisted from xschem,
every block as transistors) or from the extracted layout (the drawn core, kerpa_driver and
kerpa_pa, extracted by ``make pex``, with the schematics of the other blocks), and names its run.
The model bench compares the behavioural model ``model/kerpa_pa.va``, fitted in the same run, with
the extracted core (README, Behavioural model).

2. Pins
=======

The macro has the pins below. Logic levels are those of the kit's sg13g2_buf_1 input cells and
sg13g2_buf_2 output cells on the core rail VDD.

======  =========  ======================================  ==========================================
Pin     Direction  Level                                   Timing and use
======  =========  ======================================  ==========================================
RFIN    input      0 dBm from 50 ohm, AC-coupled on chip   2.40 to 2.48 GHz, may be present from EN
RFOUT   output     0.25 to 3.0 V swing at typ              cascode drain, fed from VPA through LD
EN      input      CMOS on VDD                             asynchronous, high wakes the macro, low
                                                           powers it down at once
CLK     input      CMOS on VDD, 32 MHz                     may run in power-down, gated by EN
PWR1:0  input      CMOS on VDD                             output-power code, 3 is full power;
                                                           asynchronous, reaches the segments within
                                                           125 ns in ON
IREF    input      10 uA into the pin                      within 0.1 us of EN rising, 0 while EN is
                                                           low
READY   output     CMOS on VDD (sg13g2_buf_2)              rises 1.654 us after EN, falls with EN
VDD     supply     1.08 to 1.32 V                          driver, bias, power-down network, logic
VPA     supply     1.62 to 1.98 V                          stage current through LD, VCAS regulator;
                                                           may be up while VDD is 0 V
VSS     ground     0 V                                     common ground and substrate
======  =========  ======================================  ==========================================

The sequencer does not check IREF. READY follows a fixed count, so IREF must meet its timing.

3. Application
==============

RFOUT reaches the 50 ohm load through the off-core network below (``bench/inc/network.inc``), which
every bench uses. It presents about 110 ohm at RFOUT with 14 dB of rejection at 2f0, and the pa
bench reads 75 % network efficiency at every corner.

=======  ====================  =========  ===============================
Element  Place                 Value      Loss at 2.44 GHz
=======  ====================  =========  ===============================
LD       VPA to RFOUT          8.5 nH     Q = 10 (series resistance)
CM       RFOUT to ground       0.9 pF     Q = 50
LM       RFOUT to CB           5.5 nH     Q = 10
CB       LM to the load        3.0 pF     Q = 50
=======  ====================  =========  ===============================

The drive comes from a 50 ohm source. VPA must be decoupled at LD's supply end, because the stage
current of up to about 25 mA peak flows through LD.

4. Operation
============

EN low resets the sequencer at once and stops the clock at its input. The release of reset is
synchronised to CLK by two flops. The states are listed below.

=======  ===================  =======  ===========  =======  =====  =============================================
State    Length               bias_on  fast_charge  seg0     READY  Action
=======  ===================  =======  ===========  =======  =====  =============================================
OFF      while EN is low      0        0            0        0      VG and VCAS clamped, driver and bias off
CHARGE   40 cycles (1.25 us)  1        1            0        0      bias on, Rf bypassed, output still clamped
SETTLE   6 cycles (0.19 us)   1        0            0        0      filter holds, switch charge decays
RELEASE  4 cycles (0.13 us)   1        0            1        0      VCAS clamp opens, the stage conducts
ON       until EN falls       1        0            1        1      RF reaches the load at full level
=======  ===================  =======  ===========  =======  =====  =============================================

READY rises 1.654 us after EN (wakeup, every corner, both netlists). Until release the VCAS clamp
holds the cascode off, so with RF present from SETTLE the load sees at most -41.5 dBc of its
final level (top, extracted); VG, VBF and both plates of Cc sit at their working levels under the
clamp, so the release moves no bias. RF drive may be present from CHARGE on.

5. Electrical characteristics
=============================

The table below gives each row of the specification as the least, typical and greatest figure over
the four corners (typ: tt, 1.20 V, VPA 1.80 V, 25 C; slow_cold: ss, 1.08 V, 1.62 V, -40 C;
slow_hot: ss, 1.08 V, 1.62 V, 85 C; fast_hot: ff, 1.32 V, 1.98 V, 85 C). Every figure is from the
extracted layout of the core with the schematics of the other blocks, from ``signoff sim
signoff/kerpa.toml BENCH --corner CORNER`` of 2026-12-23, and agrees with the CI run of ``signoff
run`` on the same circuit. Margin is that of the worst corner.

=======================================  ==========  ======  ======  ======  =========  ========
Parameter                                Limit       Min     Typ     Max     Margin     Bench
=======================================  ==========  ======  ======  ======  =========  ========
Output power at 0 dBm drive (dBm)        >= 6        6.53    8.40    8.42    0.53 dB    pa
Output power, whole circuit (dBm)        >= 6        6.54    8.42    8.43    0.54 dB    top
Power-added efficiency (%)               >= 18       20.6    24.6    25.2    2.6        pa
Second harmonic at the load (dBc)        <= -30      -38.5   -37.3   -32.6   2.6 dB     pa
Active power, both rails (mW)            <= 30 typ   19.9    26.6    28.8    3.4        pa
Least Rollett K, 0.1 to 10 GHz           > 1         9.13    9.31    11.66   8.1        sparam
Greatest abs(Delta), 0.1 to 10 GHz       < 1         0.991   0.992   0.992   0.008      sparam
Enable to READY (us)                     <= 2        1.654   1.654   1.654   0.346 us   wakeup
Bias error at READY, no RF (%)           <= 2        0.008   0.036   0.105   1.90       wakeup
Output from 20 ns after READY (dB)       <= 1        0.001   0.001   0.005   0.995 dB   top
Power-down current, both rails (uA)      <= 10                       3.40    6.6 uA     pdn
PAE, stretch (%)                         >= 30 typ           24.6                       pa
Output power, stretch (dBm)              >= 9 typ            8.40                       pa
=======================================  ==========  ======  ======  ======  =========  ========

Power-down current is specified at the fast corner and 85 C only, and active power and the stretch
rows at typ only. The stretch rows are not reached. The model's agreement and the sequencer's flow
are given in sections 8 and 10.

5.1 Corner detail
-----------------

The table below gives each row, and the project's own rows, at each corner. Each cell gives the
schematic figure, then the extracted one, from
``signoff sim signoff/kerpa.toml BENCH --corner CORNER`` with and without ``--schematic``, run on
2026-12-23 on the circuit of this revision. Margin is that of the worst extracted figure.

=====================================  ==========  =============  =============  =============  =============  ========  =======
Figure (schematic / extracted)         Limit       typ            slow_cold      slow_hot       fast_hot       Margin    Bench
=====================================  ==========  =============  =============  =============  =============  ========  =======
Output power, whole circuit (dBm)      >= 6        8.72 / 8.42    8.18 / 7.84    6.92 / 6.54    8.73 / 8.43    0.54 dB   top
Deviation from settled level (dB)      <= 1        0.001 / 0.001  0.006 / 0.005  0.002 / 0.002  0.002 / 0.003  0.995 dB  top
Load power before release (dBc)        <= -20      -45.1 / -43.2  -44.2 / -42.5  -43.3 / -41.5  -46.5 / -44.2  21.5 dB   top
VBF 20 ns after READY (mV)             +-2         0.19 / 0.20    1.23 / 1.21    0.60 / 0.60    -0.13 / -0.11  0.79      top
Output power, bias held on (dBm)       >= 6        8.71 / 8.40    8.16 / 7.83    6.90 / 6.53    8.73 / 8.42    0.53 dB   pa
Power-added efficiency (%)             >= 18       26.4 / 24.6    26.9 / 25.2    22.3 / 20.6    24.6 / 22.9    2.6       pa
Second harmonic (dBc)                  <= -30      -47.0 / -37.3  -34.1 / -37.7  -67.2 / -38.5  -33.6 / -32.6  2.6 dB    pa
Active power, both rails (mW)          <= 30 typ   26.7 / 26.6    22.8 / 22.6    20.1 / 19.9    28.8 / 28.8    3.4       pa
sg13_lv drain peak (V)                 <= 1.2      1.08 / 1.06    0.95 / 0.95    0.93 / 0.94    1.07 / 1.07    0.13 V    pa
sg13_hv drain-source peak (V)          <= 3.3      2.10 / 1.98    1.96 / 1.87    1.76 / 1.75    2.26 / 2.15    1.15 V    pa
VBF against VB when read (mV)          +-2         -0.51 / -0.47  -0.75 / -0.68  -0.51 / -0.48  -0.20 / -0.18  1.32      pa
Least Rollett K, 0.1 to 10 GHz         > 1         8.95 / 9.31    8.69 / 9.13    11.2 / 11.7    9.66 / 9.91    8.1       sparam
Greatest abs(Delta), 0.1 to 10 GHz     < 1         0.992 / 0.992  0.992 / 0.992  0.992 / 0.991  0.992 / 0.992  0.008     sparam
Driver peaking (dB)                    <= 2        0.13 / 0.52    0.42 / 1.06    0.50 / 1.19    0.01 / 0.19    0.81 dB   loop
VCAS regulator phase margin (deg)      >= 45       61.4 / 61.5    76.1 / 76.2    88.2 / 88.3    58.5 / 58.7    13.7      biasloop
Enable to READY (us)                   <= 2        1.654 / 1.654  1.654 / 1.654  1.654 / 1.654  1.654 / 1.654  0.346 us  wakeup
Bias error at READY (%)                <= 2        0.033 / 0.036  0.098 / 0.105  0.052 / 0.056  0.007 / 0.008  1.90      wakeup
Driver start-up (us)                   <= 2        0.87 / 0.88    1.27 / 1.29    0.99 / 1.01    0.59 / 0.60    0.71 us   wakeup
Power-down current, both rails (uA)    <= 10                                                    3.40 / 3.40    6.6 uA    pdn
Model output-power error (dB)          <= 0.5      — / 0.096      — / 0.118      — / 0.093      — / 0.075      0.38 dB   model
Model output drop, 3 dB less (dB)      <= 0.8 typ  — / 0.39                                                    0.41 dB   model
=====================================  ==========  =============  =============  =============  =============  ========  =======

With ten mismatch samples on the extracted core the pa bench gives, at typ, slow_cold, slow_hot
and fast_hot: 8.35 to 8.47, 7.80 to 7.88, 6.47 to 6.62 and 8.32 to 8.54 dBm; 24.4 to 24.7, 25.0
to 25.3, 20.4 to 20.7 and 22.6 to 23.3 % PAE; -38.1 to -36.4, -38.2 to -35.9, -39.2 to -38.1 and
-33.5 to -32.0 dBc. On the schematic at typ the samples give 8.62 to 8.80 dBm, 26.2 to 26.6 % and
-69.3 to -40.3 dBc.

At the supply crossings (typ process) the pa bench gives, schematic / extracted, -44.5 / -36.3 dBc
at VDD 1.32 V with VPA 1.62 V, and -46.9 / -38.4 dBc with 9.34 / 8.98 dBm at VDD 1.08 V with VPA
1.98 V.

On the schematic the second harmonic at typ and slow_hot lies near a cancellation and moves far
with small changes, as its mismatch samples show; the extracted figures are the ones signed off.
The stretch goals at typ, +9 dBm and 30 % PAE, are not reached (8.40 dBm and 24.6 %, extracted).

The VCAS regulator's loop is opened at VCASFB with Tian's probe, at quiescent bias with the 10 pF
bypass behind the release switch (biasloop).

The pa bench presets the driven bias before it reads: two estimate passes find the driven mean of
the driver output and the shortfall of VBF, and the read pass starts Cc, VG and VBF at those
levels. VBF then stays within 0.8 mV of the replica's VB (row bias_step, 2 mV). The top bench
finds its settled level in a reference instance of the analog part that runs driven from the
start, and judges the whole circuit against it.

Two periods of the output stage at typ follow (pa, extracted core, same date). M1 turns on with VG
near 0.5 V and its drain X falls near ground while RFOUT swings from 0.25 to 3.0 V. Both plots are
drawn by ``make plots TOP_TYP=... PA_TYP=...`` (``doc/plots.gp``) from the runs' waveform files.

.. image:: pa_typ.png

6. Power-down and wake-up timing
================================

The timing below is from the wakeup bench (no RF, extracted core, ``signoff sim
signoff/kerpa.toml wakeup --corner CORNER`` of 2026-12-23) and the top bench (RF from SETTLE), with
EN rising 3 ns after a clock edge. The sequencer's own bench (``make logic``) holds EN to READY
between 1.59 and 1.66 us over the phase of EN against CLK.

===========================================  ========  ========  ========  ========  ==========
Figure                                       typ       slow_c.   slow_h.   fast_h.   Limit
===========================================  ========  ========  ========  ========  ==========
EN to READY (us)                             1.654     1.654     1.654     1.654     <= 2
VBF at READY (V)                             0.5207    0.6043    0.5389    0.4350
Bias error at the end of CHARGE (%)          0.077     0.015     0.036     0.154
Bias error at READY (%)                      0.036     0.105     0.056     0.008     <= 2
Driver start-up, input within 2 % (us)       0.88      1.29      1.01      0.60      <= 2
VCAS within 15 mV after release (ns)         12.5      16.6      22.8      12.5
VCAS overshoot after release (mV)            2.4       0.7       0.9       4.1
Load before release, RF on (dBc)             -43.2     -42.5     -41.5     -44.2     <= -20
VBF 20 ns after READY, RF on (mV)            0.20      1.21      0.60      -0.11     +-2
===========================================  ========  ========  ========  ========  ==========

EN falling clears bias_on, fast_charge, release and READY at once, without a clock edge, and the
clamps pull VG and VCAS to ground. With EN low, CLK running and IREF off, both rails draw 3.40 uA
at fast_hot (pdn bench, the sequencer as its synthesised netlist of kit cells).

The whole circuit at typ is shown below from EN rising at 150 ns, with RF from SETTLE on (top,
extracted core, ``signoff sim signoff/kerpa.toml top --corner typ`` of 2026-12-23). The load stays
at -43 dBc until release, and READY rises 125 ns later.

.. image:: top_typ.png

7. Layout
=========

The drawn core (kerpa_driver and kerpa_pa) is placed by ``layout/kerpa_core.tcl`` in Magic from
the kit's device generators. It measures 376.8 by 115.4 um (43469 um2 by the sign-off's count),
passes the kit's KLayout DRC deck with no error, and matches its schematic in netgen
(``signoff run signoff/kerpa_core.toml``, 2026-12-23). kerpa_bias, kerpa_pdn and the sequencer are
not drawn yet. The pins of the core are labelled in its top cell at the places below, measured from
its lower left corner.

=====  ===========  =========  =========
Pin    Layer        x (um)     y (um)
=====  ===========  =========  =========
RFIN   TopMetal1    15.8       54.5
RFOUT  Metal3       303.8      2.3
VG     Metal3       232.2      26.8
VBF    Metal2       229.2      12.9
VCAS   Metal3       375.3      23.3
IBD    Metal2       99.8       11.6
EN     Metal3       141.6      27.4
VDD    Metal3       146.3      29.7
VSS    Metal4       303.8      21.1
=====  ===========  =========  =========

The core is shown below (``make layout-png``).

.. image:: kerpa_core_layout.png

8. Model
========

``model/kerpa_pa.va`` is a Verilog-A model of the macro's analog part for simulation of the radio
around it. OpenVAF compiles it (``make model`` writes ``build/model/kerpa_pa.osdi``), a deck loads
it with ``pre_osdi``, and it is instantiated from a model card of fitted parameters, as below. The
off-core network and the 50 ohm load stay in the deck, so the model's output current sees the same
network as the transistors.

::

    .control
    pre_osdi build/model/kerpa_pa.osdi
    .endc
    .include kerpa_pa_fit.mod
    ndut RFIN RFOUT bias_on release vbf VDD VPA 0 kerpa_pa_fit

Its ports are listed below. The sequencer's bias_on and seg0 drive en and rel; the model covers code 3 only.

=====  =========  ============================================================================
Port   Direction  Use
=====  =========  ============================================================================
rfin   input      drive, loaded by rin in parallel with cin
rfout  output     stage current to vss, with the stack's output admittance at f0
en     input      bias_on, a logic level on the VDD rail
rel    input      seg0, a logic level on the VDD rail
vbf    output     the modelled bias node VBF, a voltage that carries no load current
vdd    supply     driver, bias and power-down network current
vpa    supply     regulator current; the stage current reaches VPA through LD
vss    ground     common ground
=====  =========  ============================================================================

The model carries the compression of the output against drive (a Rapp curve of the stage's
fundamental current), the DC current on both rails against drive, so that PAE follows, the second
harmonic, the charge of the bias from bias_on, the turn-on of the stage at the release, and the move
of VBF when RF starts and its recovery. Every memory is a ddt state of its own, because OpenVAF
handles continuous time only. The README gives its equations.

The model bench (``signoff sim signoff/kerpa.toml model --corner CORNER``) fits the model to the
extracted core at each corner in its own run and writes the card ``model/kerpa_pa_fit.mod`` in its
run folder. It fits the drive terms at -10, -6, -3 and 0 dBm, holds out -8, -4.5 and -1.5 dBm, and
prints the largest output-power error over all seven levels. The table below gives its errors
(model less transistors) from the runs of 2026-12-23 on this circuit. Held-out levels are marked
with an asterisk.

==========================  ======  =========  ========  ========
Drive (dBm)                 typ     slow_cold  slow_hot  fast_hot
==========================  ======  =========  ========  ========
-10                         +0.012  +0.010     +0.013    +0.021
-8 *                        -0.096  -0.118     -0.093    -0.075
-6                          -0.043  -0.043     -0.047    -0.058
-4.5 *                      +0.034  +0.037     +0.029    +0.024
-3                          +0.062  +0.063     +0.063    +0.069
-1.5 *                      +0.035  +0.033     +0.038    +0.044
0                           -0.029  -0.030     -0.028    -0.030
Largest error (limit 0.5)   0.096   0.118      0.093     0.075
Largest PAE error (points)  0.38    0.52       0.29      0.23
Largest H2 error (dB)       0.67    3.30       0.82      0.78
==========================  ======  =========  ========  ========

The model's output drop for 3 dB less drive is 0.39, 0.39, 0.48 and 0.50 dB at the four corners
(row drive_margin, at most 0.8 dB at typ). Its wake-up terms follow the transistors' VBF within
1.5, 4.7, 3.4 and 1.8 % from 100 ns after bias_on. At slow_cold the replica's overshoot decays over
about 0.8 us, which the model's two charge terms do not follow, so the model reaches 1 % of its
final VBF at 143 ns against 434 ns on the transistors. The second harmonic is one exponential in
the drive amplitude and misses by 3.3 dB at slow_cold.

8.1 Records on the model
------------------------

The long records are made with the model, each corner fitted by its own model bench run
(``make records``). The drive sweep runs from -20 to +3 dBm in 0.5 dB steps. The fit covers -10 to
0 dBm, so the ends of the sweep are extrapolations. ``doc/records.rst`` holds the tables, and the
plots below show output power and PAE against drive, with the transistor levels of each fit as
points, and output power across the band.

The table below summarises the records of ``make records`` of 2026-12-23 (model).

=====================================  ======  =========  ========  ========
Figure                                 typ     slow_cold  slow_hot  fast_hot
=====================================  ======  =========  ========  ========
Output power at -20 dBm drive (dBm)    -5.74   -5.40      -7.81     -6.71
Output power at -10 dBm drive (dBm)    3.97    3.95       1.87      3.16
Output power at 0 dBm drive (dBm)      8.38    7.80       6.50      8.39
Output power at +3 dBm drive (dBm)     8.47    7.92       6.64      8.51
Greatest PAE (%)                       24.7    25.5       20.7      22.8
Drive of the greatest PAE (dBm)        -1.5    -2.0       -1.5      -1.0
Output power at 2.40 GHz (dBm)         8.41    7.84       6.53      8.43
Output power at 2.48 GHz (dBm)         8.31    7.73       6.44      8.33
=====================================  ======  =========  ========  ========

.. image:: drive.png

.. image:: band.png

8.2 Wake-up with RF
-------------------

The wake-up with 0 dBm present from t = 0 and EN at 150 ns is run on the model to 10 us after EN,
with the sequencer's RTL driving en and rel (``make wakeup-check``). One transistor run of the same
stimulus at typ, on the extracted core, checks the model's settling terms. It stops at 2.6 us, 0.8
us after READY, because RF costs about 25 CPU minutes a microsecond once the stage is released; it
took 1536 s. The figures below are from that run and the model fitted at typ.

=========================================  ================  =======
Figure                                     Extracted core    Model
=========================================  ================  =======
EN to READY (us)                           1.635             1.635
EN to VBF within 1 % of final (ns)         373               342
Load power at 2.6 us (dBm)                 8.41              8.29
Load power 10 us after EN (dBm)            not run           8.29
Largest load-power difference from 20 ns
after READY to 2.6 us (dB)                 0.13
Largest VBF difference once charged (mV)   17.8
=========================================  ================  =======

The VBF difference is largest where the charge ends, 30 ns apart between the two (373 and 342 ns).
Before the release the transistors' load sees -43 dBc through the clamp, which the model does not
carry.

.. image:: wakeup_rf.png

8.3 Sequencer on the model
--------------------------

The seqmodel bench runs the sequencer's RTL through d_cosim around the model, with 0 dBm present
throughout. It fits the model's settling terms to its own 2 us transistor wake-up (no RF) at the
corner, and keeps the drive terms at their defaults, because every output check is a ratio to the
model's own settled level. Two wake-ups are checked, the second after 200 ns of EN low. READY must
come within 2 us of EN, with VBF within 2 % of settled and the output within 1 dB of its final
level from 20 ns after READY, the load must see less than -20 dBc before the release, and READY must
fall with EN at once. ``signoff sim signoff/kerpa.toml seqmodel --corner CORNER`` of 2026-12-23
gave the figures below.

=====================================  ======  =========  ========  ========
Figure                                 typ     slow_cold  slow_hot  fast_hot
=====================================  ======  =========  ========  ========
Failed checks of 11 (row, 0)           0       0          0         0
VBF error at READY (%)                 0.065   0.216      0.082     0.029
Output from 20 ns after READY (dB)     0.020   0.071      0.021     0.013
VBF within 2 % before READY (ns)       1451    1425       1435      1472
=====================================  ======  =========  ========  ========


9. Blocks
=========

The macro contains the leaf cells below, each an xschem schematic in ``xschem/``, and the levels
above in ``netlist/``.

=============  ===================================================================================
Block          Contents
=============  ===================================================================================
kerpa_driver   lv inverter (pMOS MP 280/0.13 um in 140 fingers, nMOS MN 92/0.13 um in 46), Rfb
               277 ohm (rppd 4/4 um), Cin 0.49 pF, Cc 7.4 pF (cap_cmim, 9 units), MP's gate biased by
               the diode MD (2/0.13 um at 20 uA from IBD) through Rbp 30 kohm and AC-coupled to the
               input by Cp 2.4 pF, 5.1 pF of VDD decoupling
kerpa_pa       M1 220 fingers of 2/0.13 um (sg13_lv), M2 160 fingers of 4/0.45 um (sg13_hv) in four
               segments of 26, 10, 20 and 104 fingers on gates VCAS0 to VCAS3, Rg 2.1 kohm (rhigh),
               10 pF RF bypass shared among the segment gates in proportion (Ccas0 to Ccas3)
kerpa_bias     IREF mirrors, replica of eight M1 unit fingers at 12.5 uA each, Rf 0.9 kohm (rhigh)
               and Cf 5.8 pF, VCAS regulator on VPA (reference loop, error amplifier and hv pass
               device, replica pair of eight unit fingers) with its loop closed outside the cell
               (port VCASFB joined to VCASR in kerpa_analog), drawn by layout/kerpa_bias.tcl
kerpa_pdn      sg13_hv clamp on VG, transmission gate across Rf, a release switch, clamp and level
               shifter to VPA for each segment, pull-downs on VCASR and VCASREF driven by an off
               signal on VPA that is defined without VDD, drawn by layout/kerpa_pdn.tcl
kerpa_core     kerpa_driver and kerpa_pa (netlist/kerpa_core.spice), drawn by layout/kerpa_core.tcl
kerpa          core, bias, power-down network, sequencer and kit input and output cells
=============  ===================================================================================

10. Verification
================

Each row has one bench, a plain ngspice deck in ``bench/`` that ``tcl/post.tcl`` measures, or a
command (model, seqmodel, logic, flow). The sequencer runs as its RTL through d_cosim with Icarus
in wakeup, top, model and seqmodel, and as its Yosys netlist of sg13g2 cells, simulated as
transistors, in pdn. The benches and their CPU at typ are listed below.

========  ==========================================================  ==========
Bench     Circuit and stimulus                                        CPU a run
========  ==========================================================  ==========
pa        core, bias and network held on, 0 dBm, bias preset          67 s
sparam    same without drive, two-port .sp from 0.1 to 10 GHz         2.7 s
loop      same, AC from the 50 ohm source to the driver output        2.6 s
biasloop  same, VCAS regulator loop opened at VCASFB, 1 Hz to 10 GHz  2.9 s
wakeup    whole macro, EN step, no RF, 10 us                          75 s
top       whole macro and a driven reference, RF from SETTLE          831 s
pdn       whole macro, gate-level sequencer, EN low, CLK running      71 s
model     pa body at seven drive levels, wake-up, quiescent runs      47 s
seqmodel  sequencer RTL around the model, fitted to a short wake-up   17 s
logic     sequencer bench on the RTL and on the Yosys netlist         0.1 s
flow      sequencer placed and routed by the stock OpenROAD flow      70 s
========  ==========================================================  ==========

The CPU times are user time of ``/usr/bin/time -v signoff sim signoff/kerpa.toml BENCH --corner
typ`` on the extracted core (2026-12-23), divided by the number of ngspice runs (13 for pa, and
for model its nine transistor runs, with its ten short model runs in the total, and for seqmodel
its two transistor runs, with its model run in the total). The flow bench has no corner and was
timed without ``--corner``.

The model bench fits the model at each corner to the pa body at -10, -6, -3 and 0 dBm and checks
it there and at -8, -4.5 and -1.5 dBm, which are left out of the fit. Its rows are judged on the
extracted core only, so their schematic cells hold a dash (—).

The sizing method of the output stage follows "Normalized Nonlinear Semiempirical MOST Model Used
in Monolithic RF Class A-to-C PAs" (Circuits, Systems, and Signal Processing, 2020). Its tables,
calculator and check against ngspice are described in ``doc/calc_check.rst``.
