.. ------------------------------------------------------------------------------
.. design_notes.rst -- design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=====================
kerpa design notes
=====================

Each entry is a failure met while the circuits were designed, with its cause and its fix.
Figures name the deck and corner that showed them.

1. Bias and power-down network
==============================

1.1 Fast-charge gate too weak at slow_cold
    With a 1 um nMOS and a 2 um pMOS whose well sat on VDD, VBF was 3.9 % short at the end of
    CHARGE (wake-up deck of kerpa_bias, slow_cold). At VB = 0.55 V on a 1.08 V rail the nMOS has
    0.53 V of gate drive, and body effect starves the pMOS (350 kohm and 173 kohm). The pMOS now
    has its own n-well tied to VB and is 16 um wide, the nMOS 4 um. The error at the end of CHARGE
    fell to -0.014 %. The layout must give that pMOS its own well.

1.2 Slow VCAS after release
    VCAS took 76 to 114 ns to settle. The feedback cascode (2 um, gate on VDD) left the sensing
    device's drain at 0.09 V at the slow corners, in triode with little loop gain. The cascode is
    now 12 um (drain at 0.25 V), the loop capacitor 1 pF instead of 2 pF, and the replica source
    35 uA at 28/1 for headroom. Settling is 44 to 57 ns at the four corners.

1.3 Release switch resistance at fast_hot
    The hv pMOS switch measured 1.63 kohm at fast_hot, where VCASR is only 1.15 V. It is now 36 um
    with a 6 um hv nMOS beside it, for 861 ohm at worst.

1.4 VG clamp conducting under drive
    An lv nMOS clamp on VG leaked 0.7 uA at VG = -0.2 V (DC, fast_hot). Under RF drive VG dips
    below ground in each trough, so the average current would have moved VBF through Rf after the
    pa bench had read. The clamp is now an hv nMOS of 0.5/4 um: 0.26 nA at -0.2 V DC and 22 pA
    averaged under drive, which moves VBF by about 5 uV through the 222 kohm behind it.

1.5 VCAS replica loop below 0 dB at the slow corners
    MREPHV's gate is now the port VCASFB, joined to VCASR in kerpa_analog, and the biasloop
    bench opens the loop at that joint with Tian's probe. At typ and fast_hot the loop crosses
    0 dB near 1.4 MHz with 100.0 and 92.6 degrees of margin, so CC stays at 1 pF. At slow_cold
    and slow_hot its gain stays below 0 dB at every frequency (-7.1 and -10.6 dB at DC), and the
    row cascode_bias_stability has no figure there. The replica's target, the gate-source voltage
    of MFB at 35 uA plus one sg13_hv gate-source voltage, lies above what MHSRC can reach from a
    1.62 V rail. VCASR settles 61 and 66 mV under VPA with MHSRC in triode (200 uS at slow_cold),
    where MFB's 113 uS behind a follower gain of 0.8 cannot outweigh it. VCAS then follows VPA
    instead of the replica. The same holds at typ process with VDD 1.32 V and VPA 1.62 V (VCASR
    1.510 V, -2.5 dB).

    The attempts below were run on the kerpa_bias netlist edited as listed, with
    ``signoff sim signoff/kerpa.toml biasloop`` at each corner. The table gives VCASR at typ,
    slow_cold (s.c.), slow_hot (s.h.) and fast_hot (f.h.), and the loop gain at DC at the slow
    corners.

    ==============================================  =====  =====  =====  =====  =====  =====
    kerpa_bias change                               VCASR (V)                   DC gain (dB)
    ----------------------------------------------  --------------------------  ------------
    \                                               typ    s.c.   s.h.   f.h.   s.c.   s.h.
    ==============================================  =====  =====  =====  =====  =====  =====
    none (as built)                                 1.572  1.559  1.554  1.492  -7.1   -10.6
    MFBCAS 48 um, MFB held in saturation            1.567  1.558  1.552  1.488  -6.6   -9.6
    MHSRC 14 um with MFB 1/2 um, half current       1.535  1.543  1.542  1.463  -4.2   -8.7
    MHDIODE 1 um and MHSRC 7 um, strong inversion   1.530  1.525  1.513  1.469  -3.0   -5.9
    MHDIODE 16 um and MHSRC 112 um, weak inversion  1.585  1.579  1.577  1.502  -10.6  -14.4
    MHSRC 14 um alone, half current                 1.406  1.506  1.491  1.284  +4.4   +0.3
    ==============================================  =====  =====  =====  =====  =====  =====

    The gain at the slow corners follows the headroom of MHSRC and reaches 0 dB only with about
    115 to 130 mV across it. Only the last attempt got there (128 and 165 degrees of margin), and
    it lowered VCAS by 166 mV at typ and 208 mV at fast_hot, which takes XR to 0.57 and 0.54 V.
    Bringing the target within reach at the slow corners takes less current in MFB, and then its
    gate-source voltage, and with it X, falls at every corner. VCAS must stay within about 20 mV
    of its level at every corner, because it sets X near 0.68 V and keeps the sg13_lv drain within
    1.2 V. The loop was left as built, and the row is listed as open at slow_cold and slow_hot.
    Its gain is below 0 dB there, so it cannot oscillate. A copy of the deck with a 1 GH inductor
    and a 1 F capacitor in place of the probe gave the same 99.96 degrees and 16.66 dB at typ.

2. Driver
=========

2.1 Peaking with a high feedback resistor
    With Rfb at 1.2 to 2 kohm and Cin at 0.3 pF the loop deck showed 6.5 dB of peaking near
    0.95 GHz. Seen from the source through Cin, the driver is a band-pass whose centre rises with
    the conductance of Rfb, so a high Rfb puts the peak near 1 GHz and leaves 2.44 GHz below it.
    Rfb is now about 300 ohm.

2.2 slow_cold sets Rfb and Cin
    At ss, -40 C and 1.08 V the self-biased inverter draws 0.16 mA without drive against 1.06 mA at
    typ, because Vtn + abs(Vtp) comes close to VDD. Its gm collapses and the peak moves to 1.3 to
    1.5 GHz. With the 320 um M1 a 400 ohm Rfb gave 2.64 dB, so Rfb went to 300 ohm (1.38 dB with the
    160:1 header). The header was doubled later for gate swing (2.4 below), and slow_cold peaks at
    2.68 dB again on the loop bench. It is listed as open.

2.3 Buffered variants
    A plain inverter after the feedback stage peaked 5 to 13 dB at slow_cold, because its output
    pole at low gm lies outside the loop. An AC-coupled second stage kept the peaking under 2 dB but
    cut the VG swing to 0.07 to 0.18 V at slow_cold. The single stage was kept.

2.4 Gate swing short of the output stage's need
    With a 160:1 header (1.6 mA) the driver delivered 0.35 V of amplitude on VG at typ, where the
    output stage was sized for 0.5 V, and the pa deck gave 0.0 dBm at typ even with the cascode gate
    bypassed. The header is now 320:1 (3.2 mA limit), which gives 0.41 V and, with the bias at
    10 uA per unit finger, +6.40 dBm at typ. The VDD rail now takes 2.5 mW at typ.

2.5 Rfb width
    About 2 mA peak flows in Rfb, so it was widened from 0.5 um to 4 um.

2.6 Driver starved at the slow corners
    The self-biased inverter under its header drew 0.16 mA at rest at slow_cold, where
    Vtn + abs(Vtp) is close to the 1.08 V rail, so its small-signal gain at f0 was -16 dB and the
    loop bench read 4.6 dB of peaking with the output stage of 240 M1 fingers (edited netlists,
    loop bench at four corners). Wider devices, a larger Cin and a longer Rfb moved the peaking
    between 2.0 and 7.8 dB at slow_cold. Under drive the same inverter swung VG only 0.28 V at
    slow_hot against 0.50 V at fast_hot, because its output node carries M1's gate through Cc and
    the inverter gain fell to about 1. The header was removed. MP's gate is now AC-coupled from
    the input through CP and biased through RBP from the unit-finger diode MD, so MP mirrors
    140 x 20 uA (2.8 mA) at every corner and MN, diode-connected at DC through Rfb, sinks it near
    mid-rail. With the 150 fF and 60 fF wire loads that the first drawn core showed on the driver's
    output and input, the loop bench gives 0.52, 1.16, 1.29 and 0.15 dB at typ, slow_cold,
    slow_hot and fast_hot.

2.7 Wide single fingers of sg13_lv_pmos
    A 48 um pMOS drawn as one finger carried 1.1 uA/um where the same width in 12 fingers
    carried 5.0 uA/um (DC sweep of one device at VGS -0.7 V, VDS -0.6 V, typ). The kit's model
    loses current above about 16 um per finger. MPREP and MFASTP are now drawn in 4 um fingers,
    and every other wide device in fingers of at most 4 um.

3. Output stage and network
===========================

3.1 Second harmonic above the calculator
    The first sizing (M2 as wide as M1, X at 0.55 V) simulated I2/I1 of -7.9 dB against -25 dB
    predicted. Charge on node X keeps M2 conducting after the gate falls and breaks the symmetry of
    the current pulse. A narrower M2 and a higher X help (-16.6 dB with 48 M2 fingers and X at
    0.95 V) but cost power or need VCAS above VPA. The built design has 96 M2 fingers and X at
    0.68 V, and the pa bench gives -28.4 to -30.1 dBc at the four corners. It is listed as open.

3.2 Body effect missing from the sg13_hv tables
    With VSB = 0 the calculator set VCAS about 0.1 V low. The sg13_hv finger is now characterised
    at VSB = 0.5 V, near node X.

3.3 Junction areas in the check decks
    The total width was passed where the finger width belonged, which gave about 100 times the
    junction area and a 19 mA charging current with the gate off. The check decks now use the
    kit's per-finger formulas.

3.4 Detuned tank in the check decks
    About 0.5 pF of drain capacitance detuned the ideal tank, so the load was not resistive and the
    output read 0.19 mW. The tank inductor is retuned from an AC run at the bias point.

3.5 Network efficiency against 2f0 rejection
    At least 70 % efficiency and at least 17 dB of 2f0 rejection could not both be met with Ropt of
    at least 120 ohm and at most 1.4 pF on RFOUT. LD and CM were then retuned on the pa bench with
    the real drain (7.5 nH and 1.0 pF), which moved Ropt to 97 ohm with 18 dB of rejection and
    about 70 % efficiency.

3.6 Output power at slow_hot
    At slow_hot the stack's knee set the swing (RFOUT trough 0.62 V with X at 0.16 V) and the
    driver swung VG only 0.35 V. The attempts below were run on the pa deck at slow_hot with
    edited copies of the netlists, with the network retuned to each drain capacitance.

    1. M1 320 and M2 240 fingers, driver and header times 1.5, load near 80 ohm: +5.13 dBm, PAE
       17.2 %. VG swung 0.28 V. The larger gate load took the driver's gain to about 1.
    2. M2 480 fingers: +3.0 dBm. Node X charged through M2 after each fall of VG and rose to
       1.07 V, so the charge of its larger capacitance was lost every cycle.
    3. Bias raised from 12.5 to 20 uA per M1 finger, M1 240 and M2 192 fingers, 90 ohm:
       +5.39 dBm at VDD 1.08 V and +6.70 dBm at VDD 1.32 V. The stage had the power once the
       driver swung VG, so the driver was rebuilt (2.6).

    The built design has 220 M1 and 160 M2 fingers, 15 uA per M1 finger and a 110 ohm load. The
    pa bench gives +6.47 dBm and 20.1 % at slow_hot, short of the +6.5 dBm design target by
    0.03 dB, and 26.8 mW at typ against the 27 mW target. A heavier bias or a lower load line
    buys slow_hot power only at more than 27 mW at typ.

3.7 Second harmonic at fast_hot
    With the stage of 3.6 and a 100 ohm load the second harmonic read -30.2 dBc at fast_hot
    against -38 dBc at typ. VDD 1.32 V swings VG harder over a low threshold, so M1 conducts
    for a smaller part of the cycle. The harmonic fell with the bias (-28.9, -31.6 and -33.1 dBc
    at 10, 15 and 17.5 uA per finger) and with a higher VCAS, but each cost power at typ or took
    the sg13_lv drain over 1.1 V. A 110 ohm load gives -32.5 dBc at fast_hot and -36.8 dBc at
    typ, and over ten mismatch samples at typ -37.4 to -35.6 dBc. The larger replica (eight unit
    fingers in place of one) cut the spread over samples from 4.1 dB to 1.8 dB.

3.8 Network for 110 ohm
    The element values were chosen by a search over LM, CB and CM with LD resonating the rest,
    for 110 ohm at RFOUT, 14 dB of 2f0 rejection and the least loss: LD 8.5 nH, CM 0.9 pF,
    LM 5.5 nH, CB 3.0 pF. The pa bench reads 75 % network efficiency at every corner. Each
    further 2 dB of rejection cost about 4.5 points of network efficiency in the search.

4. Whole circuit
================

4.1 Cascode gate without an RF ground
    The first pa run of the whole analog part gave -10.7 dBm at typ. VCAS, fed only by the replica
    through the release switch, swung from 0.91 to 1.53 V with the drain, so M2 starved in every
    peak. A 10 pF cap_cmim now holds VCAS inside kerpa_pa. The replica needs about 0.5 us to charge
    it, so the cascode gate is released with bias_on at the start of CHARGE, not in a RELEASE state
    of 62 ns.

4.2 Merged sequencer outputs
    Once release followed bias_on, Yosys merged the two state flops and the JSON-to-SPICE step named
    only one of the two ports, so bias_on floated high in power-down and the pdn deck read 47 uA at
    fast_hot. The sequencer now has no separate release output, and the converter fails whenever
    two ports share a net.

4.3 Time step at the release
    The first wakeup deck stopped with 'timestep too small' at the release of the cascode gate
    (typ). A run with rshunt of 1e12 ohm on every node passed, and so did runs with trap
    integration, reltol of 1e-3 or a larger gmin. Every deck now carries rshunt=1e12.

4.4 A missing Icarus image does not stop ngspice
    With the compiled sequencer absent, d_cosim printed 'Unable to open input file' and the run went
    on with the outputs at their reset level. The wakeup and top measurements fail when READY
    never rises, so such a run cannot give a figure.

4.5 Bias moves when RF starts
    When the drive starts, the mean level of the driver output shifts by a few tens of mV, and Cc
    draws that charge from Cf through Rg. VBF falls by 14.5 mV at typ by the time the pa bench reads,
    and recovers through Rf in about 4 us. The pa bench prints the move, and the row bias_step holds
    it to 2 mV. It is listed as open.

4.6 A drive clamp across Rfb does not clamp
    A transmission gate of 8 um and 16 um across Rfb, closed until release, held the driver's
    input at its output, but the drive still reached VG through Cin and the load carried 0.58 V
    rms against 0.62 V after release (trial pa deck with the clamp, typ). The input node sits
    near 1/(gm) only with a switch far below Rfb, hundreds of um wide. The output is now held
    off at the cascode gate: VCAS stays clamped through CHARGE and SETTLE and is released for the
    two cycles before READY, so the driver, Cc, VG and VBF run at their working levels with RF
    on. The top bench reads -46 dBc at the load while the output is clamped.

4.7 Bias step at release and at RF start
    When RF reaches M1, its gate and Cc hold more charge than at rest. Released at the cascode
    gate the step was +3.1 mV on VBF, and an RF start 21 mV on the driver's mean output (trial
    pa deck, typ). Through the 300 kohm Rf it recovered in about 4 us. Rf is now 3.6 kohm and the
    replica eight unit fingers at 120 uA, so a step recovers in about 45 ns, and the top bench
    reads VBF 0.68 mV from its settled level 20 ns after READY.

4.8 Preset passes corrected twice
    The pa bench's first estimate pass started from the rest level of the driver output, so part
    of the VBF shortfall it measured came from the wrong charge on Cc, and the correction was
    applied twice once the second pass had the driven mean. At slow_cold VBF read 3.04 mV above
    the replica in the read window. The first pass now finds the driven mean only and the second
    the shortfall (-0.85 mV at slow_cold, -0.10 mV at typ).

4.9 The co-simulated sequencer cannot be restarted
    A top deck with preset passes before the wake-up stopped the sequencer: d_cosim printed 'This
    VVP simulation has already run and can not be reused' at each reset and READY never rose.
    The settled reference now shares the one transient. It is driven from t = 0, settles through
    Rf before EN rises at 150 ns and is switched off after.

5. Cascode-gate regulator
=========================

The replica loop of 1.5 is now the reference of a regulator that drives VCAS. The reference loop
keeps the former topology at 20 uA (MHSRC of four fingers, MFB 0.6/1 um) and gives VCASREF and
XREF, which follow the former VCASR and XR at typ and fast_hot and sit 55 to 60 mV under VPA at the
slow corners, where MHSRC runs in triode as before. A second replica (MREPLV, and MREPHV on VCASFB)
gives XR, and an lv pMOS pair compares it with XREF. Through lv nMOS mirrors, MSINK pulls the pass
gate DRIVE down with twice the XR side's current and MPUSH lifts it with the XREF side's, so the
difference flows in the diode MDRIVE, and MPASS (40 fingers, five times MDRIVE) sources VCASR.
MSENSE returns a copy of the drive current to the pair's tail, so the tail grows while VCAS charges
and the pass sources a few mA, and it falls back to 20 uA at rest. MBLEED draws the pass's rest
current of 35 uA. CC (5 pF behind RZ, about 800 ohm) is the only load while REL is low, and the
zero of RZ and CC keeps that loop's margin. The release switch has 64 pMOS and 16 nMOS fingers
(40 to 52 ohm at rest) behind its own gate drivers. The layout must give the pair its own n-well on
TAIL and MRELP its own n-well on VCASR.

5.1 Attempts
    The attempts were run on a release deck under build/ (kerpa_analog with bias_on held, REL
    stepped through a kit buffer 1 us after start, VCAS judged 250 ns later) and on the biasloop
    deck, also in a copy with REL held low. The table gives the worst settling time to 15 mV over
    typ, slow_cold, slow_hot and fast_hot with 10 pF and 96 M2 fingers and with 20 pF and 200, and
    the least phase margin with REL high and low.

    ================================================  ======  ======  =====  =====
    Change                                            Settle (ns)     Margin (deg)
    ------------------------------------------------  --------------  ------------
    \                                                 10 pF   20 pF   high   low
    ================================================  ======  ======  =====  =====
    lv nMOS pair, 48-finger pass, 36 um switch        100             85     46
    switch of 40 + 16 fingers, 80-finger pass         39      64      58     25
    lv pMOS pair, nMOS mirrors, CC 5 pF               46      88      65     39
    RZ in series with CC, pair of 6 x 4/0.2 um        27      47      62     64
    mirror cascodes on a bias stack, 20 uA reference  24      38      61     61
    MSENSE 9/8 of MDRIVE                              21      34      57     57
    MBLEED of 35 uA instead of 40 uA (as built)       21      35      58     56
    ================================================  ======  ======  =====  =====

    The first cut had an 861 ohm switch and a pass gate that fell only to 0.87 V. In the second,
    the nMOS pair's tail collapsed at slow_cold, where XR is 0.63 V, so the drive stopped near
    100 uA, and a faster pair overshot by 34 mV at fast_hot. A pMOS pair gains headroom as XR falls.
    The slow corners were then limited by the loop's bandwidth, because the pass has only 55 to
    70 mV across it. RZ raised the margin with REL low from 42 to 66 degrees at typ, which let the
    pair's gain double. With the mirrors' drains at different voltages VCAS sat 25 mV high at
    fast_hot, and hv mirrors of 1 um brought that to 14 mV but took 86 ns to settle. Cascodes
    whose gate bias (MCASP, MCASH, MCASL) repeats one hv and one lv gate-source voltage hold both
    mirror drains near the same level, and the same step moved 15 uA out of the reference loop.

5.2 Figures of the built design
    These figures come from ``signoff sim signoff/kerpa.toml biasloop --corner C`` and
    ``wakeup --corner C``, the two supply crossings with ``--at vdd=1.32 --at vpa=1.62`` and
    ``--at vdd=1.08 --at vpa=1.98``. The 20 pF rows were run with a copy of the kerpa_pa netlist
    under build/ (Ccas 116 x 116 um, M2 of 200 fingers). The wakeup bench was not run at the
    crossings, so their settling times and overshoot are from the release deck of 5.1.

    =========================  =====  =====  =====  =====  =====  =====
    Figure                     typ    s.c.   s.h.   f.h.   x1     x2
    =========================  =====  =====  =====  =====  =====  =====
    VCAS at rest (V)           1.580  1.567  1.565  1.498  1.521  1.586
    Former VCASR (V)           1.572  1.559  1.554  1.492  1.510  1.589
    Phase margin (deg)         60.8   71.7   82.2   58.1   64.1   60.1
    Crossover (MHz)            18.5   16.5   10.9   18.0   17.6   18.5
    Loop gain at DC (dB)       48.5   19.9   14.0   54.5   30.1   54.6
    vcas_settle_ns, 10 pF      11.9   15.8   21.8   11.9   13.6   11.4
    vcas_settle_ns, 20 pF      21.0   26.2   35.1   20.5   22.9   20.2
    Overshoot, 10 pF (mV)      1.4    0.4    0.7    2.4    1.1    1.3
    ivpa_clamped_ua            131.2  110.5  120.7  145.3
    =========================  =====  =====  =====  =====  =====  =====

    The crossings are x1 (VDD 1.32 V, VPA 1.62 V) and x2 (VDD 1.08 V, VPA 1.98 V) at typ process.
    The greatest overshoot is 4.1 mV (fast_hot, 20 pF). With REL held low the margin is 56.5 to
    84.5 degrees at crossovers of 25 to 49 MHz. The regulator draws nothing from VDD, so
    ivpa_clamped_ua is its whole current.
    ``signoff sim signoff/kerpa.toml pa --corner typ --samples 0`` gives 6.643 dBm and -31.4 dBc
    (6.58 dBm before), and at fast_hot the sg13_lv drain peaks at 0.946 V. In a copy of the pa
    deck the mean of VCAS under drive is 1.5789 V at typ against 1.5795 V at rest. With EN low the
    pdn bench reads 2.65 uA at fast_hot, 0.25 uA of it on VPA, against 2.46 and 0.06 uA for the
    former circuit run the same way.

5.3 Bias kick at the release
    When VCAS rises, X charges to its rest level, and the gate-drain capacitance of M1 lifts VG and,
    through Rg, VBF by about 1.3 %. Behind the former 300 kohm Rf this took microseconds to remove,
    and with the release in RELEASE bias_error_pct read 1.19, 0.66, 0.86 and 1.81 % at typ,
    slow_cold, slow_hot and fast_hot, and 1.96 % at fast_hot with 20 pF and 200 fingers. With the
    3.6 kohm Rf and the larger replica of 4.7 the kick decays in about 45 ns, and with the resized
    stage the wakeup bench reads 0.75, 0.81, 0.69 and 0.64 % at READY.

6. Behavioural model
====================

The Verilog-A model ``model/kerpa_pa.va`` is fitted to the extracted core at each corner by the
model bench (``model/model_bench.tcl``). The entries below were met while it was built. The runs
named are ``signoff sim signoff/kerpa.toml model --corner CORNER`` of 2026-12-23 unless stated.

6.1 Reserved node name
    OpenVAF stopped with "reserved keyword 'release' was used as an identifier" on the internal
    node of the release lag, because ``release`` is a Verilog-AMS keyword. The node is now
    ``opened``.

6.2 Redirected pipe in Tcl
    The first simulation pool opened each run as ``open |[list ngspice -b deck >& log] r``, and Tcl
    refused it with "can't read output from command: standard output was redirected". The pool
    now reads the run's output from the pipe and writes the log itself, so each run still ends in
    an end-of-file event that the pool waits for.

6.3 One point from a two-point AC sweep
    ``ac lin 2 2.44e9 4.88e9`` gave one data row in ngspice 45, so the transfer at 2f0 was missing.
    Each frequency now has its own ``ac lin 1`` run, and a deck that does not echo its last line
    fails the bench.

6.4 Charge fit outweighed by the rise
    A single least-squares fit of two first-order lags to VBF from bias_on put w_fast on its bound
    of 2 with lags of 61 and 92 ns, and the model came within 1 % of its final VBF 401 ns after
    bias_on against 300 ns for the transistors (the bench script on the transistor runs of typ).
    VBF starts about 20 ns late and then rises steeply, and that part outweighs the 1.6 % overshoot
    of the replica, which decays over about 200 ns. The fast term is now two cascaded lags, and its
    lag is fitted to the rise up to 95 % while w_fast and tau_slow are fitted to the tail, in turn.
    The model then settles in 299 ns against 300 ns at typ.

    At slow_cold VBF reaches 98.5 % in 150 ns, rises to 101.5 % at 300 ns and decays over about
    0.8 us, which two terms cannot follow. The model settles in 143 ns against 434 ns, and its VBF
    lies within 4.7 % of the transistors' from 100 ns after bias_on (1.5 % at typ). A third lag was
    tried in a trial script on the same runs; its fit did not converge at typ and it was not kept.

6.5 RF-start recovery run to its bound
    With the envelope alone ahead of the recovery lag, the fit of tau_step reached its bound of
    1 ms at slow_cold, and the model decks asked for 10 ms of transient before their read window.
    The step there is 8.9 mV deep at 15 ns and has recovered only to 7.5 mV at 30 ns, where the
    first estimate pass ends. The envelope's square-root rise is faster than the fall of VBF, so
    the fit preferred a step that never recovers. A fall lag (tau_dip) now leads the recovery lag:
    at slow_cold the fit gives 2.1 and 106 ns with 0.35 mV rms, at typ 1.1 and 32 ns with 0.14 mV
    rms, from the second period of the pass on (6.6). A recovery beyond 500 ns is not resolved by
    30 ns of samples and fails the bench.

6.6 RF-start step of either sign
    At fast_hot the bench stopped with "VBF rises when RF starts (step gain -0.0021)". There VBF
    rises by 0.97 mV when the drive starts and then settles 0.44 mV under its rest level at
    0 dBm. step_gain now takes either sign. The first period of the pass also holds a spike of
    -1.4 to -1.5 mV, the first half-wave reaching VBF through Cc and Rg, which the envelope does
    not follow and which read as a step of -1.48 mV at fast_hot. The fit and the step figures now
    start one period after RF.

6.7 Initial conditions on the model's states
    An ``.ic`` on the internal nodes of the model (``v(ndut#held)``, ``v(ndut#mean_square)``) was
    accepted by ngspice but the transient started from the operating point all the same (trial
    deck under build/, typ). The model decks therefore run six tau_step before they read, so the
    RF-start step has decayed to 0.25 % of itself.

6.8 Figures read from a command's output
    A probe command that printed its environment showed every ``NAME=value`` line as a figure of
    its bench. The model bench writes its progress to standard error and prints its figures only
    once every one of them has been computed.

6.9 Records read before the model settled
    The first drive sweep of ``make records`` read every level 100 ns after the model started from
    rest, and at slow_cold gave 7.57 dBm at 0 dBm drive against 7.80 dBm in the model bench of the
    same fit, because tau_step is 106 ns there and the RF-start step had not decayed. The sweep now
    takes the model bench's own settle rule (``model_settle`` in ``model/model_bench.tcl``) and gives
    7.80 dBm.

6.10 Envelope of a long run read period by period
    The seqmodel bench first took 3 min 23 s at typ, of which about 3 min went into its Tcl
    measurement after the simulations, because ``power_envelope`` resampled the whole run for each
    carrier period. It now measures each period on its own slice of the waveform, and the bench
    takes 39 s. The measurement tests pass unchanged.

7. Logic flow
=============

7.1 The flow's LVS compares nothing
    ``make lvs`` of the stock flow, run on the routed sequencer in ``build/flow``, exited 0, but
    the ihp-sg13g2 platform sets no KLayout LVS deck, so the step wrote only 'LVS not supported on
    this platform' into 6_lvs.lvsdb. It is left out of ``flow/run_flow.tcl``, which runs the
    ``finish`` target, and no LVS figure is claimed for the block.

7.2 Redirection of the flow's output
    The first ``make flow`` stopped before ORFS started, because Tcl's exec takes ``2>@1`` only as
    its last word and the script had put the input redirection after it. The script exited 1 and
    printed no figure. The input redirection now comes first.

8. Power-down network with segments
===================================

The power-down network switches each of the four cascode segments between VCASR and VSS and holds
the regulator's nodes at VSS while it is off. An off signal on VPA, OFFH, is high while EN is low
and while VDD is absent. A 1 um hv nMOS gated by EN pulls the node OFFR down against a 0.5/20 um hv
pMOS whose gate is on VSS, and two inverters on VPA give ONH and OFFH. EN comes from a kit buffer on
VDD, so it reads 0 V when VDD is off, and OFFR then has its pull-up alone. The pull-up draws 0.4 to
0.6 uA, and only while EN is high. OFFH drives 1 um hv nMOS pull-downs on VCASR and VCASREF and a
1 um force device on each segment latch, which pulls RELH low.

Each segment has the former level shifter, its own gate logic, a release switch (hv pMOS with its
own n-well on VCASR, beside an hv nMOS) and an hv nMOS clamp, all on VPA. The clamp gate is
RELHB and SWP, so the clamp waits for the switch pMOS's gate to be high. The switch gate SWN is
RELH and CLOPEN, where CLOPEN is an inverter on the clamp gate that trips at 0.66 to 0.70 V, and SWP
follows SWN through one more inverter. The switch fingers are shared in proportion to the M2
fingers, rounded to the nearest whole finger, so every segment gate has nearly the same release
time constant. The clamps are sized in proportion to the Ccas shares. The segments are listed
below, with the widths of 9.1 (the first figures of this section were run with segments of 23, 11,
20 and 106 fingers and 9, 4, 8 and 42 pMOS switch fingers).

=======  ===========  ==========  ===========  ===========  ==========
Segment  M2 fingers   Ccas (pF)   pMOS, 4 um   nMOS, 4 um   Clamp (um)
=======  ===========  ==========  ===========  ===========  ==========
0        26           1.63        10           3            1.5
1        10           0.63        4            1            0.6
2        20           1.27        8            2            1.1
3        104          6.6         42           10           6.0
=======  ===========  ==========  ===========  ===========  ==========

8.1 Replica drains lifted in power-down
    With EN low nothing held VCASR and VCASREF down. The off current of MPASS lifted VCASR to VPA,
    and MREPHV passed it on to XR. In a copy of the pdn deck's netlist with the gates of the two
    pull-downs tied to VSS, XR reached 1.418 V at fast_hot. The pull-downs on OFFH now hold both
    nodes at VSS, and the greatest sg13_lv node of the pdn bench is HVCAS at 0.844 V (fast_hot).
    The off current of MPASS now flows to VSS, so the VPA current in power-down rose from 0.256 to
    0.357 uA at fast_hot.

8.2 Release latch floating without VDD
    With VDD at 0 V the shifter's two nMOS inputs are unpowered, so the latch kept whatever state
    it started in. A copy of the vpafirst deck's netlist with the force devices and the pull-downs
    tied off, started from the released state, read X at 1.417 V after 10 ms and XR at 1.426 V,
    with 1.31 uA from VPA (fast_hot). With OFFH on the force devices the same deck reads 0.190 V on
    TAIL as its greatest sg13_lv node and 0.015 uA from VPA.

8.3 Slow switch turn-on behind the clamp sense
    With a 0.5/2 um pMOS in the CLOPEN inverter, CLOPEN rose 1.5 ns after the clamp gate fell
    through 0.4 V, and SWP fell 3.4 ns after the segment enable at typ, against 1.4 ns for the
    former single switch (trial release deck under build/, kerpa_analog with the enables stepped
    through kit buffers). The pMOS is now 1/1 um, and SWP falls 2.6 ns after the enable. The
    wakeup bench's vcas_settle_ns is 13.7, 18.0, 24.7 and 13.5 ns at typ, slow_cold, slow_hot and
    fast_hot, 2 to 3 ns above the figures of 5.2.

8.4 Clamp logic tripping with the switch still on
    With a NAND of 1 um series nMOS and 2 um pMOS, the clamp gate logic tripped with SWP at 0.78 to
    0.93 V (DC sweep of the gate at the four corners), where the switch pMOS still conducts from
    VCASR at 1.53 to 1.61 V. In the trial release deck the clamp gate reached 0.4 V with SWP 0.12 V
    under VCASR at slow_cold, so the break rested on the edge rate of SWP. The series nMOS are now
    0.5/2 um and the pMOS 4 um (trip 0.86 to 1.30 V), and SWP stands at VPA when the clamp gate
    reaches 0.4 V at every corner.

8.5 Figures of the built design
    The release figures come from the trial release deck of 8.3 (segment 3 switched off in ON and
    on again, segments 1 and 2 switched off), timed from the segment enable. The gap between
    clamp and switch runs from the clamp gate falling through 0.4 V to SWN rising through 0.4 V.
    The others come from ``signoff sim signoff/kerpa.toml BENCH --corner C --schematic``.

    ===========================================  =======  =========  ========  ========
    Figure                                       typ      s.c.       s.h.      f.h.
    ===========================================  =======  =========  ========  ========
    Segment 3 clamped to 0.1 V (ns)              18.7     23.3       33.4      15.3
    Segments 1 and 2 clamped to 0.1 V (ns)       19.8     24.9       35.5      16.1
    Segment 3 released to 1.5 V (ns)             10.1     12.0       15.7      11.4
    Clamp gate off to switch gate on (ns)        1.32     1.66       2.22      1.13
    Other gates' dip at segment 3 release (V)    0.873    1.003      0.989     0.758
    idd_ua, pdn                                  1.157    0.955      1.022     3.838
    idd_vpa_ua, pdn                              0.009    0.001      0.027     0.357
    lv_node_max_v, pdn                           0.729    0.603      0.603     0.844
    ivpa_ua, vpafirst                            0.0010   0.0006     0.0015    0.0147
    lv_node_max_v, vpafirst                      0.369    0.639      0.290     0.190
    vcas_settle_ns, wakeup                       13.7     18.0       24.7      13.5
    ===========================================  =======  =========  ========  ========

    The greatest sg13_lv node is HVCAS in pdn, whose cascode has its gate on VDD, and TAIL in
    vpafirst. The greatest VPA current of vpafirst comes from the run started clamped.

9. Power step
=============

9.1 Segment widths do not follow the current
    The first guess of cumulative widths in proportion to the output current (35, 50, 71 and
    100 % of M2's 160 fingers) hardly steps at all, because M2's conducting part carries the
    stage's whole peak current long before it falls to a third of the fingers. The widths were
    then found from trial runs of the pa deck on the extracted core of the unsegmented drawing,
    with n fingers of M2 on VCAS and the rest with their gate at VSS (Ccas scaled to the on
    fingers), at the four corners. The table gives the output at n fingers against all 160
    (dB), and the output at 160 fingers (dBm).

    ==========  =======  ======  ======  ======  ======  ======  ======  ======
    Corner      160 on   20      24      28      32      40      48      56
    ==========  =======  ======  ======  ======  ======  ======  ======  ======
    typ         8.40     -9.24   -7.68   -6.46   -5.47   -3.98   -2.93   -2.16
    slow_cold   7.83     -9.64   -8.03   -6.76   -5.74   -4.19   -3.08   -2.27
    slow_hot    6.52     -11.51  -9.77   -8.41   -7.31   -5.62   -4.38   -3.43
    fast_hot    8.42     -10.08  -8.52   -7.29   -6.29   -4.76   -3.65   -2.81
    ==========  =======  ======  ======  ======  ======  ======  ======  ======

    The steps do not track over corners. Code 3 is limited by VPA and the knee, a lower code by
    M2's current, and slow_hot, where VCAS sits in dropout under a 1.62 V VPA, steps about 2.2 dB
    deeper than typ at every width. The window of code 2 (-4 to -2 dB) is narrower than that
    spread at 48 fingers. The widths were set where typ and slow_hot straddle each window's
    centre: 23 fingers for code 0, 34 for code 1 and 54 for code 2, so the segments are 23, 11,
    20 and 106 fingers.

9.2 Widths moved on the drawn segments
    Trial runs of the steps deck on the drawn segmented core moved the widths to 26, 10, 20 and
    104 fingers (codes 0, 1 and 2 at 26, 36 and 56 fingers), with the Ccas shares and switch
    fingers of section 8; the figures of those trial runs were not kept. The steps of the built
    widths are in the README's step table.

10. Cascode gate at slow process with VPA 1.98 V
================================================

10.1 sg13_lv drain at 1.171 V
    At slow process VPA 1.62 V holds the regulator in dropout, about 60 mV under VPA. With VPA at
    1.98 V it regulates, VCASR rises to 1.80 V at slow_hot and 1.70 V at slow_cold, and the pa
    deck read an sg13_lv drain peak of 1.171 V at slow_hot (``signoff sim signoff/kerpa.toml pa
    --corner slow_hot --at vpa=1.98``, extracted core). Over the corners the drain peak sits about
    0.36 V above XREF, the gate-source voltage of MFB at 20 uA, which is 0.815 V at slow_hot against
    0.716 V at typ and 0.708 V at fast_hot (biasloop at VPA 1.98 V). MFB runs at 33 uA/um with
    L = 1 um, well above its zero-temperature-coefficient point, so XREF climbs 82 mV from
    -40 C to 85 C at slow process.

    A gate-source reference cannot be held flat over process: a DC sweep of lv nMOS diodes at
    20 uA gave a process spread of 0.1 V between ss and ff at 85 C for every size tried, and a
    series rppd, with its wcs corner at slow process, adds to it. MFB was widened from 0.6 um to
    0.8 um, which lowers XREF by 57 to 75 mV at every corner (0.645 V at typ, 0.728 V at ss and
    85 C, 0.615 V at ff and 85 C). On the schematic (``--schematic``, trial runs) the drain peak at
    slow_hot with VPA 1.98 V fell from 1.126 V to 1.042 V, and at typ the output fell by 0.15 dB and
    at fast_hot by 0.32 dB while the second harmonic moved from -33.3 to -37.4 dBc and from -43.4 to
    -36.0 dBc. At slow_cold and slow_hot with VPA 1.62 V the regulator stays in dropout, so the
    nominal slow corners do not move.

11. Bench faults found at sign-off
==================================

11.1 Preset of the driven bias dropped at slow_cold
    The CI run of ``signoff run`` read bias_step at -4.75 mV at slow_cold, against -0.20 to
    -0.68 mV at the other corners. In the pa deck at slow_cold the driver output, VBF and VB of
    both estimate passes agreed to seven digits, and the second pass started from the rest
    levels, not from its preset (a copy of the deck that printed each pass's first point). The
    operating point that holds an .ic on the low-impedance driver output failed direct Newton,
    gmin stepping and source stepping at ss, VDD 1.08 V and -40 C, and ngspice fell back to a
    transient operating point, which drops every .ic without an error. At VDD 1.32 V the same
    corner converged and read -0.77 mV.

    Attempt 1: ``.option itl1=500``. The first pass converged; the second, whose preset differs
    more from the rest levels, failed source stepping again (pa at slow_cold, ``--samples 0``).
    Attempt 2: an .ic on VG and VBF only converged through source stepping, so the driver output
    was the node that broke it (single-pass copies of the deck).
    Fix: the preset holds the driver output, VG and VBF through 1 kS conductances that open after
    1 ps, from voltage sources that the operating point scales with the rails; the operating
    point then converged by dynamic gmin stepping and held all three nodes (driver output within
    0.9 uV). Each pass now checks its first point against its preset and stops ngspice with an
    error where it differs, so a dropped preset voids the run. pa at slow_cold then read
    bias_step -0.73 mV, and at VDD 1.08 V with VPA 1.98 V -0.73 mV.

11.2 Latch states of vpafirst unchecked
    vpafirst sets each VPA-domain latch state with an .ic, which the same fallback would drop
    without an error. Each of its two runs now checks RELH0 and OFFH at its first point against
    the state it was given; at the four corners both runs started from their states.

11.3 CI time over its budget
    The CI run of the segmented design took 2870 s on 8 cores against a budget of 1800 s: 1935 s
    for the spec stage of ``signoff/kerpa.toml`` and about 690 s for its planted faults. The
    extracted core with the schematics of kerpa_bias and kerpa_pdn has about 230 MOS instances
    (119 of them in kerpa_pdn), and ngspice spends 85 % of a pa run loading the PSP devices
    (``rusage`` after 5 ns of the pa deck at slow_cold: 4.0 s of 4.8 s). A pa run took 126 s of
    CPU, the top run at typ 864 s and the model bench at typ 873 s.

    Attempt 1: the read passes of the pa body and of steps at a 4 ps step in place of 2 ps. At
    slow_cold the pa run fell from 126 to 94 s of CPU, and the output moved by -0.013 dB, PAE by
    -0.07 %, H2 by +0.02 dB and VBF against VB by 0.01 mV (copies of the pa deck, 2 ps, 4 ps,
    8 ps and the step left to ngspice; 8 ps moved the output by -0.035 dB). steps now takes 190 s
    a corner (budget 240 s). ngspice's KLU solver gave no gain in the same copies.
    Attempt 2: the benches are listed longest first in ``signoff/kerpa.toml``. The model bench was
    tried with its nine transistor runs of a corner at once; with the other benches beside it the
    machine ran 70 ngspice processes at once and benches with short limits timed out
    (``signoff sim`` of every bench at once), so it keeps three.
    Attempt 3: the top run. Its wake deck takes 2.8 ps steps after the release, where the pa
    deck's read pass takes 5.8 ps with the step left to ngspice. In copies of the wake deck to
    1.62 us (70 ns of RF) the same macro with its sequencer replaced by sources took 12,493 time
    points of RF; with the sequencer's d_cosim instance beside it on unconnected nodes 24,765, with
    the adc and dac bridges alone (no d_cosim) 24,779, and with d_cosim's irreversible=0 or
    queue_size=1024 24,766. So any event-driven bridge halves ngspice's analog step here, and the
    whole macro has to keep its sequencer; trtol=14 changed nothing. Not fixed.
    stepchange took 489 s of CPU at fast_hot with a 5 ps step, 9 s over its budget of 480 s; a
    6 ps step took 519 s (run beside the pa bench) and moved the settling by 0.002 ns, so the
    deck keeps 5 ps.
    Result: ``.ci/run`` on a clean clone of the design with these three attempts took 2048 s on
    8 cores (build 67 s, spec stage of ``signoff/kerpa.toml`` 1530 s, its planted faults 338 s,
    ``signoff/kerpa_core.toml`` 105 s), SIGNOFF PASS on both configurations: 248 s over the
    1800 s aim, which stays open.

12. Second harmonic over mismatch at slow_cold
==============================================

12.1 Two of ten samples above -30 dBc
    Ten mismatch samples of the pa bench at slow_cold (``signoff sim signoff/kerpa.toml pa
    --corner slow_cold --samples 10``, extracted core) gave H2 from -32.7 to -28.9 dBc around a
    nominal -31.06 dBc. The specification's mismatch rows run at typ, where the nominal is
    -36.8 dBc, so the sign-off never saw it. The pa bench now prints VB, VPA less VCASR
    (``vcas_headroom_mv``) and M1's quiescent current from the first operating point
    (``iq_m1_ma``), and the rows h2_mismatch_slow_cold and h2_slow_cold_vdd_high_vpa_low hold the
    corner. Attempts 1 to 3 ran that command on the extracted core with the schematics of
    kerpa_bias and kerpa_pdn, attempts 4 and 5 on copies of the tree with the extracted
    kerpa_pdn; the steps were read with ``signoff sim signoff/kerpa.toml steps``.

    Attempt 1: MREPLV, MREFLV and their sg13_hv followers in eight unit fingers each (2 by 0.13 um
    and 4 by 0.45 um). The sigma of VPA less VCASR fell from 17.9 to 10.1 mV, but H2 was -32.3 to
    -29.3 dBc around -30.9 dBc, one sample above the limit. The samples show that H2 follows M1's
    quiescent current first: the worst sample drew 3.71 mA (nominal 3.15 mA, VB 9.5 mV high) and
    the best 2.73 mA. Near 1 dB of H2 follows each 10 % of quiescent current, and about 0.6 dB
    each 15 mV of headroom.

    Attempt 2: one lever at a time at the nominal corner. The replica at 110 uA (MPREP 11 of
    MPDIODE's 12) gave -31.6 dBc, at 100 uA -32.4 dBc, and MFB widened from 0.8 to 1.0 um (VCAS
    15 mV lower) -31.6 dBc. The IREF mirrors (MREF, MFEED, MIBD, MVREF, MBLEED) and MPDIODE with
    MPREP at twice their area moved the worst sample's VB by 0.1 mV (9.4 against 9.5 mV high).

    Attempt 3: the replica at 100 uA with MFB at 1.0 um. At slow_cold the nominal was -33.2 dBc and
    the samples -35.1 to -31.1 dBc (headroom sigma 11.9 mV), which met every target there. At
    fast_hot the nominal fell from -34.2 to -31.0 dBc and one of ten samples gave -29.6 dBc, and
    the steps at fast_hot left their windows (code 2 -4.33 dB, code 1 -7.58 dB). At fast_hot H2
    falls with the quiescent current instead of rising (about 1.1 dB each 10 %), because the stage
    is held by its conduction angle there and not by the knee, and a lower VCAS lowers every
    segment's current.

    Attempt 4: the replica MREP at 16 and at 32 fingers, at M1's current density of 15 uA a finger
    (MPREP 24 and 48 fingers), with MFB at 1.0 um. At fast_hot (seven of ten samples read before
    the runs were stopped) the worst sample's VB was 7.6 and 7.2 mV low in the two sizes, as with
    8 fingers, so VB's spread comes from draws that do not
    scale with area (MREP's single length draw at 0.13 um), and MREP keeps 8 fingers. MFB at
    1.0 um alone cost 1.6 dB of H2 at fast_hot (-32.6 dBc nominal).

    Attempt 5, built: the replica at 100 uA (MPREP 10 fingers, 12.5 uA an M1 finger) with MFB at
    0.8 um. The figures of the built design are in the README's results and the design review's
    fourth round. The targets of -33 dBc nominal at slow_cold and -31 dBc for every sample there
    are missed by about half a decibel, because the same lever moves fast_hot's H2 and its code 2
    step the other way, and the steps at fast_hot hold only 0.17 dB inside their window.

12.2 Steps runs lost to a loaded machine
    Runs of the steps bench started beside about forty other ngspice runs on eight cores passed
    their 15 minutes and gave no figure, twice. The steps of each attempt were then run with at
    most four ngspice runs on four cores, where a corner takes about four minutes.

12.3 Top bench after the model scripts moved
    The model's bench, fit and records moved from ``tcl/`` to ``model/``, and the top bench still
    sourced the model bench beside itself, so it stopped at once at every corner in the first
    ``.ci/run`` of this circuit. It now sources ``model/model_bench.tcl``. The search for moved
    names had covered the moved scripts, the Makefile, the tests and the configurations but not
    the scripts that stayed in ``tcl/``.

12.4 First operating point of the pa body by the transient fallback
    In the ``.ci/run`` of this circuit the first operating point of the pa body (gpre 0, the rest
    levels) fails gmin and source stepping at slow_cold, and ngspice finds it by its transient
    fallback, which the sign-off notes for pa, steps, sparam and biasloop at that corner. The read
    passes are still checked to start from their presets, and they did at every corner and
    sample. Whether the circuit before the leaves were drawn met the same fallback was not
    checked. M1's quiescent current (``iq_m1_ma``) at slow_cold comes from that
    operating point. Not changed.

13. Drawn bias block and power-down network
===========================================

Both leaves are drawn by their own scripts on the rows, stacks and MIM arrays of
``layout/draw.tcl``, which the core's script shares. The entries below were met while they were
drawn; each was found by the kit's KLayout DRC, by LVS or by the biasloop bench on the extraction.

13.1 Tap rings without contacts (LU.d1)
    Rings of neighbouring rows that share frames but differ in height formed staircase contact
    strips, and Magic cuts contacts tile by tile, so some tiles got no cuts. In a shared band the
    top and bottom contact strips now stop 0.4 um short of the corners.

13.2 Thick-oxide marker too narrow (TGO.f)
    The sg13_hv rows had no dummies, and each ring's own 0.84 um oxide strip did not merge with the
    device's oxide across cells. Every sg13_hv row now has dummies and its ring keeps its own
    height.

13.3 NWell around sg13_hv pMOS taps (NW.e1)
    These taps need 0.62 um of NWell, and the margin drawn for sg13_lv was 0.4 um. The sg13_hv
    pMOS rows and their well take a 0.92 um margin.

13.4 Gate vias on interleaved rows
    On rows of two interleaved gates the vias on fully contacted columns broke Metal1 spacing, so
    those rows are contacted over half the width or less. The kit's generator moves a device by
    0.095 um when it has gate contacts on one side only, so contacts stay on both sides, and lone
    far contacts are enlarged to the Metal1 minimum area. MCASL (0.3 um wide) had the same
    collision and takes centred vias.

13.5 Regulator margin lost to the first floorplan
    With the input pair over the replica, DX and DREF ran about 90 um side by side: DX carried
    42 fF (14 fF of it to DREF), and the phase margin at code 0 and fast_hot fell to 46.6 degrees
    (biasloop on the extraction). The pair now sits beside the regulator with short Metal4 jumpers,
    and quiet nets separate the sensitive tracks: DX carries 19 fF and the margin is 49.3 degrees.

13.6 NWell spacing between release pMOS and the VPA domain
    In the power-down network each release pMOS has its well on VCASR, beside wells on VPA, where
    NW.b1 asks for 1.8 um. The gap between neighbouring devices is now set by the net of their tap
    rails, 3.6 um at every change of net, so wells of different nets stand 2.2 um apart. It was
    found in the script before the first DRC run.

13.7 Replica ground
    The sources of MREP, MREPLV and MREFLV and Cf's bottom plate form a VSS piece of their own,
    with its own label, apart from the rest of the block's VSS in Metal1 to TopMetal1 (a
    metal-only connectivity check in KLayout). Magic's extraction joins the two through the
    substrate taps, so LVS and the extraction see one VSS; ``signoff/kerpa_bias.toml`` lists VSS as
    joined by the level above, where the macro's own strap will tie the piece to M1's source bus.
