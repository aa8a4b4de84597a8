<!-- ------------------------------------------------------------------------
     README.md -- kerpa switchable 2.4 GHz power amplifier macro
     ------------------------------------------------------------------------ -->
# kerpa

kerpa is a power-switchable 2.4 GHz power-amplifier macro for IHP SG13G2. It delivers +6 dBm into
50 Ω from a 0 dBm drive as the transmit output of an IEEE 802.15.4 radio that sleeps between
packets. A resistive-feedback inverter, its pMOS biased by a mirror from the bias block, drives a
cascode output stage (sg13_lv under sg13_hv) near class B. A replica bias generator mirrors a 10 µA
reference to the output device's gate through an RC filter, a regulator on VPA holds the cascode
gate, a power-down network clamps the gates while the macro sleeps and until release, and a
SystemVerilog sequencer on the 32 MHz clock releases the output and raises READY once the bias has
settled.

```
          VDD 1.08-1.32 V                        VPA 1.62-1.98 V --------------------+
            |                                      |                                 |
RFIN --Cin-[driver: inverter, Rfb, pMOS mirror]-Cc-+-VG-[M1 lv]-X-[M2 hv, 4 segments]-RFOUT-LD (off-core)
 50 ohm        ^ IBD        ^ bias_on              |          ^ VCAS0..3 |
               |                                   Rg         | Ccas     +-CM-LM-CB-50 ohm (off-core)
IREF --[replica bias]--VB--Rf--VBF-----------------+   [VCAS regulator on VPA]-VCASR
            ^ bias_on        |Cf  ^ fast_charge               ^ bias_on
[power-down network: VG clamp, Rf bypass, a release switch and clamp per segment] <- bias_on, fast, seg[3:0]
EN, CLK, PWR[1:0] --[sequencer]--- bias_on, fast_charge, seg[3:0] ------------------------ READY
```

The two-bit code on PWR[1:0] selects how much of the cascode conducts. M2 is split into four
segments of one unit finger that share M1, X and RFOUT, and each segment's gate is either joined to
the regulator's output VCASR through its own release switch or clamped to VSS. Code 3 is full
power, and every row of the specification holds there. The macro has the pins below; every logic
level is the core rail.

| Pin      | Direction | Description                                                                 |
|----------|-----------|-----------------------------------------------------------------------------|
| RFIN     | input     | 2.40 to 2.48 GHz drive from a 50 Ω source, 0 dBm nominal, AC-coupled inside  |
| RFOUT    | output    | cascode drain, fed from VPA through the off-core drain-feed inductor        |
| EN       | input     | enable, active high, asynchronous; low is power-down                        |
| CLK      | input     | 32 MHz clock; it may run in power-down                                      |
| PWR[1:0] | input     | output-power code, 3 is full power; asynchronous, may change at any time    |
| IREF     | input     | 10 µA into the pin, present within 0.1 µs of EN rising, 0 while EN is low    |
| READY    | output    | high once the bias has settled and the output is released                   |
| VDD      | supply    | core rail, 1.08 to 1.32 V: driver, bias, power-down network, logic          |
| VPA      | supply    | output-stage rail, 1.62 to 1.98 V; may be up while VDD is 0 V               |
| VSS      | ground    | common ground and substrate                                                 |

EN, CLK and both PWR bits enter through kit buffers (sg13g2_buf_1), and each sequencer output
drives its switch bank through an sg13g2_buf_2. In RELEASE and ON segment k is released when the
synchronised code is at least k, and segment 0 at every code. A code change in ON reaches the
segments by the fourth rising clock edge after it (125 ns at most), because each PWR bit passes two
synchroniser flops and the segments load a code only when two successive synchronised codes agree.

## Results

Each bench is one plain ngspice deck in `bench/` or a Tcl command bench in `model/` or `tcl/`. The
figures below are those of the `.ci/run` of this circuit on a clean clone (2026-12-24), whose
`signoff run signoff/kerpa.toml` simulates the three drawn leaves as their extractions
(kerpa_core, kerpa_bias and kerpa_pdn from `make pex`) with the kit's logic cells, unless a line
names another run. The schematic runs (`--schematic`) were not repeated on this circuit. Every
figure is at code 3 (full power). The pa bench's ten mismatch samples run at typ and at
slow_cold, where the second harmonic has the least margin.

| Figure (extracted leaves)              | Limit    | typ     | slow_cold | slow_hot | fast_hot | Bench    |
|----------------------------------------|----------|---------|-----------|----------|----------|----------|
| Output power, whole circuit (dBm)      | ≥ 6      | 8.83    | 8.32      | 7.11     | 8.77     | top      |
| Deviation from the settled level (dB)  | ≤ 1      | 0.024   | 0.034     | 0.027    | 0.016    | top      |
| Load power before release (dBc)        | ≤ -20    | -46.3   | -45.8     | -45.0    | -47.2    | top      |
| VBF 20 ns after READY, vs VB (mV)      | ±2       | 0.05    | 0.06      | 0.02     | 0.05     | top      |
| Output power, bias held on (dBm)       | ≥ 6      | 8.81    | 8.29      | 7.09     | 8.75     | pa       |
| Power-added efficiency (%)             | ≥ 18     | 26.4    | 26.7      | 22.5     | 24.5     | pa       |
| Second harmonic (dBc)                  | ≤ -30    | -37.4   | -32.2     | -36.6    | -32.3    | pa       |
| Second harmonic, worst of ten samples  | ≤ -30    | -36.7   | -31.3     |          |          | pa       |
| Active power, both rails (mW)          | ≤ 30 typ | 27.4    | 23.8      | 21.0     | 29.2     | pa       |
| sg13_lv drain peak (V)                 | ≤ 1.2    | 0.96    | 0.90      | 0.90     | 0.93     | pa       |
| sg13_hv drain-source peak (V)          | ≤ 3.3    | 2.16    | 1.98      | 1.79     | 2.34     | pa       |
| VBF against VB when read (mV)          | ±2       | -0.50   | -0.73     | -0.51    | -0.19    | pa       |
| VPA less VCASR under drive (mV)        |          | 267     | 61        | 66       | 550      | pa       |
| M1's quiescent current (mA)            |          | 3.18    | 2.67      | 2.90     | 3.57     | pa       |
| Least Rollett K, 0.1 to 10 GHz         | > 1      | 14.6    | 14.1      | 17.4     | 15.6     | sparam   |
| Driver peaking (dB)                    | ≤ 2      | 0.38    | 0.87      | 0.99     | 0.11     | loop     |
| VCAS regulator phase margin (°)        | ≥ 45     | 58.3    | 67.0      | 75.0     | 55.7     | biasloop |
| Enable to READY (µs)                   | ≤ 2      | 1.654   | 1.654     | 1.654    | 1.654    | wakeup   |
| Bias error at READY (%)                | ≤ 2      | 0.044   | 0.124     | 0.076    | 0.012    | wakeup   |
| Driver start-up (µs)                   | ≤ 2      | 0.88    | 1.30      | 1.01     | 0.60     | wakeup   |
| Power-down current (µA)                | ≤ 10     | 1.16    | 0.96      | 1.02     | 3.85     | pdn      |
| sg13_lv node, power-down (V)           | ≤ 1.2    | 0.73    | 0.60      | 0.60     | 0.84     | pdn      |
| VPA current with VDD at 0 V (µA)       | ≤ 1      | 0.0011  | 0.0009    | 0.0015   | 0.0155   | vpafirst |
| sg13_lv node with VDD at 0 V (V)       | ≤ 1.2    | 0.29    | 0.34      | 0.24     | 0.21     | vpafirst |
| Model against transistors (dB)         | ≤ 0.5    | 0.173   | 0.156     | 0.125    | 0.156    | model    |

The power-down current and the VPA current with VDD off are limits at fast_hot only. At the supply
crossings (typ process) the pa bench gives -34.0 dBc at VDD 1.32 V with VPA 1.62 V, and -38.4 dBc
with +9.30 dBm at VDD 1.08 V with VPA 1.98 V. At slow_cold with VDD 1.32 V and VPA 1.62 V (row
h2_slow_cold_vdd_high_vpa_low) it gives -31.0 dBc. With VPA at 1.98 V the sg13_lv drain peaks at
1.046 V at slow_hot and 0.989 V at slow_cold (row lv_drain_slow_vpa_high). The ten samples at typ
give +8.76 to +8.88 dBm, 26.2 to 26.5 % and -38.6 to -36.7 dBc, and at slow_cold +8.26 to +8.35 dBm,
26.7 to 26.9 % and -33.1 to -31.3 dBc, with VPA less VCASR from 57.9 to 71.2 mV. Ten samples at
fast_hot and slow_hot, which the sign-off does not run, were taken with `signoff sim
signoff/kerpa.toml pa --corner CORNER` on the same circuit: -33.3 to -31.4 dBc at fast_hot, and
+7.03 to +7.14 dBm, 22.3 to 22.6 % and -37.1 to -36.3 dBc at slow_hot, the corner of least
output and PAE. The design targets of -33 dBc for the nominal second harmonic at slow_cold
and at its crossing are missed by 0.8 and 2.0 dB (design notes 12.1). The stretch goals at typ
(+9 dBm, 30 % PAE) are not reached. The datasheet (`doc/datasheet.rst`) has not yet been brought
to this circuit and to the power step. Parts of the specification not built yet are listed in
`signoff/pending`.

### Power step

The steps bench runs the pa body at codes 3, 2, 1 and 0 at the same corner and supply; each step is
the output against code 3. The windows and targets are the project's own: code 2 within -4 to
-2 dB, code 1 within -7.5 to -4.5 dB, code 0 within -10.5 to -7.5 dB, H2 at most -30 dBc at every
code, and design targets of PAE at code 2 of at least 12 % and DC power at code 0 of at most 60 %
of code 3. Extracted leaves, the `.ci/run` of 2026-12-24.

| Figure                               | typ    | slow_cold | slow_hot | fast_hot |
|--------------------------------------|--------|-----------|----------|----------|
| Output at code 3 (dBm)               | 8.81   | 8.29      | 7.09     | 8.75     |
| Step of code 2 (dB)                  | -2.79  | -2.39     | -3.66    | -3.81    |
| Step of code 1 (dB)                  | -5.75  | -5.28     | -6.91    | -6.96    |
| Step of code 0 (dB)                  | -8.40  | -7.96     | -9.77    | -9.66    |
| H2 at code 2, 1, 0 (dBc)             | -35.4, -37.2, -36.4 | -40.5, -38.0, -34.3 | -36.4, -35.5, -32.9 | -32.0, -34.7, -35.9 |
| PAE at code 2, 1, 0 (%)              | 17.0, 9.4, 4.8 | 18.7, 10.5, 5.3 | 11.5, 5.0, 1.4 | 12.6, 6.3, 2.9 |
| DC power at code 0, of code 3 (%)    | 55.6   | 55.1      | 53.8     | 55.4     |
| sg13_lv drain, worst code (V)        | 0.96   | 0.90      | 0.90     | 0.93     |
| Drain-gate of an off segment (V)     | 2.69   | 2.51      | 2.27     | 2.76     |

PAE at code 2 misses its 12 % target at slow_hot (11.5 %): the driver and bias draw the same power
at every code. The code 2 step at fast_hot is 0.19 dB inside its window and the code 0 step at
slow_cold 0.46 dB, so a further move of VCAS or of M1's bias must re-weight the segments.

The stepchange bench holds the analog part on with RF and switches the segment enables through kit
buffers: code 3 to 0, back to 3, then 3 to 2. The sign-off runs it at fast_hot, where the VCAS dip
is deepest (the `.ci/run` of 2026-12-24 below); `make stepchange-corners` runs the other three
corners (2026-12-24, on the same circuit). On this circuit, with the extracted leaves and the
replica at 100 uA, the output settles 4 to 12 ns later than on the circuit before (10.0, 12.3,
18.0 and 10.2 ns), and which of the two changes moved it was not run apart. The
row's limit of 75 ns is what remains of 200 ns from the PWR pin after the sequencer's latency of at
most 125 ns.

| stepchange                                 | typ   | slow_cold | slow_hot | fast_hot |
|--------------------------------------------|-------|-----------|----------|----------|
| Output within 1 dB of the new level (ns)   | 17.0  | 21.4      | 30.1     | 14.5     |
| sg13_lv drain peak through the changes (V) | 0.99  | 0.93      | 0.92     | 0.97     |

Regulator and stability at code 0, where segment 0 alone loads VCASR: phase margin 53.2, 64.2, 71.8
and 49.1 degrees (biasloop), least Rollett K 31.2, 28.9, 38.0 and 34.6 and abs(Δ) at most 0.9917
(sparam), at typ, slow_cold, slow_hot and fast_hot.

### CPU

CPU time of the simulator runs of each bench in the `.ci/run` of 2026-12-24 (ngspice, one thread a
run, read from each process once a second while the run went on, so each figure may be short by up
to a second a run; the post-processing in Tcl is not counted). The benches shared the 8 cores. The
extracted bias block and power-down network add about 1,000 capacitors and their nodes to every
deck of the macro, and each run took about a quarter more CPU than with their schematics
(2026-12-23 figures in brackets). The budgets are the project's own.

| Bench      | Runs                                           | CPU (s) | CPU a run or corner (s) | Budget        |
|------------|------------------------------------------------|---------|--------------------------|---------------|
| top        | 4 corners, wake deck and settled run each      | 3976    | 915 to 1044 (757)        | 900 a corner  |
| model      | 4 corners, transistor and model runs each      | 3604    | 814 to 1051 (755)        | 600 a corner  |
| pa         | 29: typ and slow_cold with 10 samples, crossings | 3517  | 91 to 148 a run (88)     | 180 a run     |
| steps      | 4 corners                                      | 947     | 221 to 275 (190)         | 240 a corner  |
| wakeup     | 4 corners                                      | 865     | 191 to 230 (167)         |               |
| stepchange | fast_hot                                       | 649     | 649 (489)                | 480           |
| vpafirst   | 4 corners, two 20 ms runs each                 | 423     | 100 to 110 (106)         | 120 a corner  |
| pdn        | 4 corners                                      | 283     | 59 to 96 (72)            |               |
| seqmodel   | 4 corners                                      | 211     | 46 to 64 (69)            |               |
| sparam, loop, biasloop | 4 corners each                     | 74      | 1 to 37                  |               |
| planted faults | cc_small, segment_swap, rfb_long, charge_short | 1627 |                       |               |
| leaves     | kerpa_core, kerpa_bias, kerpa_pdn configurations | 706   | DRC 22 to 27 each        |               |

top, model, stepchange and steps at slow_cold are over their budgets, and the whole `.ci/run` took
3000 s of wall time on 8 cores against its 30-minute aim (2048 s before the leaves were drawn):
build 96 s, tests, the spec stage of `signoff/kerpa.toml` 2416 s and its planted faults 479 s, with
the three leaves' configurations (85 to 249 s each) beside it. The aim stays open in
`signoff/pending` (design review, finding Y4).

## Layout

Each drawn leaf is placed by one Magic Tcl script from the kit's device generators. The scripts
share the drawing of rows of unit fingers, stacks of bands between buses, side straps and MIM
arrays in `layout/draw.tcl`, and each draws its own floorplan and the wires between its groups.
The drawn core (`kerpa_core`, the driver and the output stage) is placed by
`layout/kerpa_core.tcl`. Every size is taken from the tables at
the top of the script: fingers, finger width, length and contact coverage of each transistor,
the segments of a segmented row, resistor sizes, and the unit side and array of each MIM
capacitor. A resize, including a change of the cascode's segment fingers or of a Ccas unit side,
is a change of those tables followed by `make layout pex`.

Each transistor is one row of unit fingers with a dummy finger at each end and its own tap ring.
The rows lie in bands between horizontal Metal2 buses that collect their drains and sources, and
gates and supplies are led to Metal3 straps beside the rows. The driver stack holds, from the
bottom, MD beside MOFF, the pMOS MP, the output bus `out`, MN beside the clamp MCLAMP, and the
enable inverter. MD is one finger of MP's unit (2 µm by 0.13 µm) in the band next to MP. Cp, Rbp
and Rfb stand at the driver's gate straps, Cin above Cp, and Cdec over the stack. The driver output
leaves its stack on its own bus at both ends, to Rfb and to the top plate of Cc, and crosses no
other bus.

The output stack is one row of M2 over one row of M1, which share the X bus, so the stage current
crosses X vertically and needs no strap. RFOUT and the VSS source bus are 4.5 µm of Metal2 with
Metal3 along their length (VSS also Metal4). At the DC current density of the kit's technology LEF
(2 mA/µm on Metal2 to Metal5) they carry 18 mA. The ports sit at the middle of the buses, so each
half carries at most 12.5 mA of the 25 mA peak. Cc stands between the driver and the stack.

M2 is drawn as its four segments, contiguous groups of the same 4 µm by 0.45 µm finger in the one
row, with the dummies at the two ends of the row only. The segments are placed left to right as
listed below. Each segment has Metal1 gate bars of its own at both ends of its fingers, and its top
bar is led on a Metal3 lane over the row to its own Metal3 strap on the right of the stack. The
straps stand in the order VCAS3, VCAS2, VCAS1, VCAS0 from the stack outwards, so no lane crosses
another net.

| Segment | Fingers | Width (µm) | Gate  | Ccas share          |
|---------|---------|------------|-------|---------------------|
| M2S0    | 26      | 104        | VCAS0 | 1 unit of 33.05 µm  |
| M2S1    | 10      | 40         | VCAS1 | 1 unit of 20.5 µm   |
| M2S2    | 20      | 80         | VCAS2 | 1 unit of 29 µm     |
| M2S3    | 104     | 416        | VCAS3 | 6 units of 26.99 µm |

The Ccas shares stand in one row over the stack, from its left edge in the order Ccas3 (three
columns by two rows), Ccas2, Ccas1 and Ccas0, and the row reaches past the straps on the right.
A Metal5 bar joins their bottom plates and is fed from the VSS bus at three points. Each top plate
is led from the foot of its array on a Metal4 track of its own, between the stack and the shares,
to the strap of its segment's gate.

The large devices (M1, M2, MP, MN) and MD are contacted over a third of each finger's width. Metal1
columns 0.21 µm apart couple about 0.19 fF/µm, and with full contacts the extraction gave 146 fF on
`out` and 208 fF on X. The silicided diffusion carries the current along the rest of the finger.
Extraction has no resistance, so the added source and drain resistance is not simulated.

The capacitor arrays are those of the schematics: Cc 9 units of 23.33 µm, the Ccas shares above,
Cdec 4 of 29 µm, Cin one of 18 µm and Cp one of 40 µm. Magic's generator stops at 30 µm a side,
while the kit's rules allow up to 5625 µm² a MIM, so the script raises the generator's limit,
which Cp and Ccas0 need.

    make layout        # build/layout/CELL.gds of every drawn leaf
    make pex           # build/pex/CELL.spice, the netlists that the sign-off simulates
    make layout-png    # doc/CELL_layout.png

Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so `make layout` adds those
layers to the GDS with `layout/resistor_layers.py`. The sign-off simulates the project's own
extraction (`extracted` in `signoff/kerpa_core.toml`): Magic's capacitance-only extraction of the
flattened GDS, with the fingers of each transistor merged into one instance as the schematic writes
it (w the sum, ng the count, junction areas and perimeters summed on each net) and the shorted
dummies left out. Copies made with m would share one mismatch draw, and the kit's model applies its
gate resistance and fringe per instance. The MOS instances keep the kit's default pre_layout=1,
because Magic does not extract the fringe from gate to contacts that it estimates (77 fF gate to
drain and 92 fF gate to source on M1 at typ with 0.6 V on gate and drain). In the typ deck of the
whole run, pre_layout=0 gave 8.82 dBm instead of 8.37 dBm.

The extracted capacitance of the signal nets, each summed over all its coupling, is given below,
summed from the capacitors of `build/pex/kerpa_core.spice` (`make pex` on the drawing of this
commit). The first drawing of the core, for the earlier circuit, had 176 fF on `out`, 70 fF on
`in`, 99 fF on VG and 67 fF from X to RFOUT.

| Net                  | Total (fF) | Largest parts (fF)                             |
|----------------------|------------|------------------------------------------------|
| out (driver output)  | 99.9       | VDD 34.1, VSS 32.5, VG 22.3 (across Cc)        |
| in (driver input)    | 40.8       | VSS 29.6, pg 5.7 (across Cp)                   |
| pg (MP gate)         | 64.9       | VDD 33.2, VSS 19.5                             |
| VG                   | 135.0      | VSS 103.3, out 22.3, X 8.9                     |
| X                    | 125.9      | VSS 70.2, RFOUT 26.6, VCAS3 9.0, VG 8.9        |
| RFOUT                | 79.7       | VSS 31.8, X 26.6, VCAS3 9.1, VCAS0 7.3         |
| VCAS0                | 45.8       | VSS 24.0 (across Ccas0), VCAS1 10.0, RFOUT 7.3 |
| VCAS1                | 36.1       | VSS 10.4 (across Ccas1), VCAS0 10.0, VCAS2 8.9 |
| VCAS2                | 38.7       | VSS 18.6 (across Ccas2), VCAS1 8.9, X 4.7      |
| VCAS3                | 106.0      | VSS 80.4 (across Ccas3), RFOUT 9.1, X 9.0      |

Most of the coupling between neighbouring VCAS nets lies between their lanes over the M2 row,
which run side by side 0.6 µm apart.

`signoff/kerpa_core.toml` holds the core's drawn checks and core_pout on its own pa deck
(`bench/pa_core.sp`), with the other two leaves extracted around it.

![Drawn core](doc/kerpa_core_layout.png)

### Bias block

`layout/kerpa_bias.tcl` draws kerpa_bias on the same rows, stacks and MIM arrays as the core
(`layout/draw.tcl`), from the tables at the top of the script. The matched groups each stand in one
row of equal unit fingers with dummies at the ends, in the finger order that the script's table
gives:

| Row                 | Devices                                  | Unit finger (µm)  | Order                              |
|---------------------|------------------------------------------|-------------------|------------------------------------|
| Regulator input     | MINX, MINREF                             | 4 by 0.2 (pMOS)   | common centroid, A BB AA BB AA BB A |
| Replica, sg13_lv    | MREPLV, MREFLV                           | 2 by 0.13         | interdigitated, 8 and 8            |
| Replica, sg13_hv    | MREPHV, MREFHV                           | 4 by 0.45         | interdigitated, 8 and 8            |
| IREF mirrors        | MREF, MIBD, MFEED, MVREF, MBLEED         | 1 by 2            | interdigitated, MREF and MIBD centred |
| pMOS mirrors        | MPDIODE with MPREP, MHDIODE with MHSRC, MTAIL with MCASP, MDRIVE with MPASS and MSENSE | one unit a row | one row each, the diode in the middle or at both ends |
| Replica of M1       | MREP                                     | 2 by 0.13 (M1's)  | 8 fingers, contacted over a third as M1 |

The sources of MREP, MREPLV and MREFLV and the bottom plate of Cf form a VSS piece of their own,
labelled VSS, which touches the rest of the block's VSS in no metal layer. The macro is to join it
to M1's source bus with a strap of its own, so that the stage's return current drops no voltage
between M1's source and the replica's. Magic's extraction joins the two pieces through the
substrate taps, and `signoff/kerpa_bias.toml` lists VSS as joined by the level above. Cf (62 µm),
Cc (58 µm) and Cref (26 µm) are single MIM units over the block, drawn with the generator's limit
raised as for the core's large MIMs.

### Power-down network

`layout/kerpa_pdn.tcl` draws kerpa_pdn as one nMOS row on a VSS rail, a channel of Metal3 tracks
and one pMOS row above it. nMOS terminals drop to their tracks on Metal2 and pMOS terminals on
Metal4, so the two rows' drops never meet. Every device has its own tap ring on the rail of its
bulk net, which gives separate rails and wells for VDD, VB (the fast-charge pMOS), VPA and VCASR
(the release pMOS). From the left stand the VDD-domain logic, the off signal on VPA, and the four
segment slices, which are placed from one template by a loop that substitutes the segment number.
The release switches of every slice use the same 4 by 0.45 µm finger in the same place. The
devices have no dummies.

### Drawn leaves, checked

Each drawn leaf has its own configuration of kind analog, run by the `.ci/run` of 2026-12-24. Its
bench simulates the leaf's extraction with the other two leaves' extractions around it
(`bench/biasloop_bias.sp`, `bench/pdn_drawn.sp`), and its planted layout fault must be caught by
LVS.

| Leaf        | Size (µm)        | Area (µm²) | Wiring (fF) | DRC | LVS   | Row (worst corner)                       | Planted fault, caught by LVS |
|-------------|------------------|------------|-------------|-----|-------|------------------------------------------|------------------------------|
| kerpa_core  | 423.5 by 107.75  | 45625      | 717         | 0   | match | core_pout +7.09 dBm (slow_hot)           | unstrapped_column            |
| kerpa_bias  | 222.6 by 70.0    | 15580      | 700         | 0   | match | bias_loop_stability 55.7° (fast_hot)     | swapped_followers            |
| kerpa_pdn   | 316.65 by 36.48  | 11551      | 820         | 0   | match | pdn_power_down 3.92 µA (fast_hot)        | level_shifter_swap           |

The regulator's phase margin with the extracted bias block is 58.3, 67.0, 75.0 and 55.7 degrees at
code 3 and 53.2, 64.2, 71.8 and 49.1 degrees at code 0, at typ, slow_cold, slow_hot and fast_hot.
`signoff/kerpa.toml` simulates all three extractions (`build/pex/*.spice`, `make pex`) in every
bench of the macro, with the kit's logic cells; its figures are in the Results section above.

The extracted capacitance of the bias block's sensitive nets and of the release switches, each
summed over all its coupling, is given below (`make pex` on the drawing of this commit). SWPk and
SWNk are the gates of segment k's release switch.

| Net                  | Total (fF) | Largest parts (fF)                             |
|----------------------|------------|------------------------------------------------|
| VCASR (bias block)   | 58.5       | VPA 16.3, VSS 12.2, TAIL 9.7                   |
| VCASR (power-down)   | 121.9      | OFFH 19.4, VPA 19.3, SWP3 19.3                 |
| VBF (bias block)     | 17.2       | VSS 16.0, VB 0.7                               |
| VB (bias block)      | 70.1       | VSS 37.6, PGATE 9.4, XREF 9.2                  |
| XR                   | 41.1       | VSS 17.3, XREF 8.9, VB 8.7                     |
| XREF                 | 65.3       | VSS 23.8, VB 9.2, XR 8.9                       |
| VCASREF              | 81.8       | VSS 31.7, VPA 18.5, ENB 7.2                    |
| DRIVE                | 52.7       | VPA 31.1, CASCODE 5.9, VCASR 4.2               |
| TAIL                 | 72.9       | VSS 20.6, VCASR 9.7, CASCODE 9.2               |
| DX                   | 19.3       | VSS 10.1, TAIL 3.1, DREF 2.6                   |
| DREF                 | 18.1       | VSS 9.0, DX 2.6, TAIL 2.5                      |
| VCAS0 (power-down)   | 14.8       | VCASR 4.8, VSS 2.6, SWN0 2.3                   |
| VCAS3 (power-down)   | 40.2       | VCASR 18.0, SWP3 7.1, VSS 5.8                  |
| SWP0, SWN0           | 21.5, 16.6 | VCASR 5.3, SWN0 4.3 / SWP0 4.3, VSS 4.1        |
| SWP3, SWN3           | 45.9, 25.3 | VCASR 19.3, VCAS3 7.1 / VSS 7.9, SWP3 6.2      |

Most of the power-down network's VCASR load is its 1 µm track along the whole block, beside OFFH.
DRIVE's coupling to VPA comes from the 57 gate fingers of the pass row.

![Drawn bias block](doc/kerpa_bias_layout.png)

![Drawn power-down network](doc/kerpa_pdn_layout.png)

## Behavioural model

`model/kerpa_pa.va` is a Verilog-A model of the analog part (driver, output stage, bias and
power-down network) for simulation of the radio around the macro. OpenVAF compiles it (`make
model` writes `build/model/kerpa_pa.osdi`), and a deck loads it with `pre_osdi`. OpenVAF handles
continuous time only, so every memory of the model is a `ddt` state of its own and every switch is
a tanh step. The model carries the compression of the output against drive, the second harmonic,
the supply currents that set PAE, the admittances of RFIN and RFOUT, the charge of the bias from
bias_on, the turn-on of the stage at the release, and the move of VBF when RF starts.

The model has the ports below.

| Port  | Direction | Description                                                                  |
|-------|-----------|------------------------------------------------------------------------------|
| rfin  | input     | drive, loaded by rin in parallel with cin                                    |
| rfout | output    | stage current to vss, with the stack's gout and cout at f0                   |
| en    | input     | the sequencer's bias_on, a logic level on the VDD rail                       |
| rel   | input     | the sequencer's seg0, a logic level on the VDD rail (code 3 only)            |
| vbf   | output    | the modelled bias node VBF, a voltage from vss that carries no load current  |
| vdd   | supply    | driver, bias and power-down network                                          |
| vpa   | supply    | the cascode-gate regulator, while the stage current reaches VPA through LD   |
| vss   | ground    | common ground                                                                |

Each part of the model is one equation.

- Input: rin in parallel with cin from rfin to vss.
- Envelope: V(rfin)² is low-passed with tau_env (3 ns) into ms, and the drive amplitude is
  a = sqrt(2 ms).
- Bias charge: a tanh step of en at VDD/2 drives two cascaded lags of tau_fast and one lag of
  tau_slow, which add as b = w_fast·fast + (1 − w_fast)·slow. A w_fast above 1 gives the
  replica's overshoot.
- Release: a tanh step of rel drives the lag r (tau_rel), and the lag k of r (tau_kick) leaves
  the kick r − k.
- VBF = vbf_final·b − step_gain·(d − h) − droop·h + rel_kick·(r − k), where d and h follow a with
  tau_dip and tau_step. They are the charge that Cc draws when the drive starts and its recovery
  through Rf and Rg.
- Bias factor: q = (VBF − v_on)/(vbf_final − v_on), rounded at zero.
- Fundamental: I1 = q·g0·a / (1 + (g0·a/i1_sat)^(2p))^(1/2p), the Rapp form.
- Stage current, rfout to vss: r·[iq0·q² + dc1·I1 + dc2·I1² + I1·V(rfin)/a +
  k2·exp(−k2_fall·a)·I1·(2V(rfin)²/a² − 1)]. The two carrier terms are clipped softly, because the
  envelope lags the drive for a few tau_env when RF starts.
- Rails: I(vdd) = b·(idd0 + idd1·a + idd2·a²) and I(vpa) = b·ipa0.

The model bench (`model/model_bench.tcl`, with the procedures of `model/model_fit.tcl`) fits the
model to the extracted core at each corner in its own run and then simulates both. It runs the pa
body at seven drive levels, three at a time: −10, −6, −3 and 0 dBm are fitted, and −8, −4.5 and
−1.5 dBm are held out. Operating points at IREF and 1.2·IREF give vbf_final, iq0, the rail
currents and v_on, and an AC run at quiescent bias gives rin, cin, gout and cout. The compression
is fitted in dB to the stage current that gives the transistors' output power through the model's
own output network. The DC currents, the droop of VBF and the second harmonic are fitted by least
squares at the same levels. The first estimate pass at 0 dBm starts RF from the rest levels and
gives step_gain, tau_dip and tau_step. A wake-up from EN without RF (2 µs, as in the wakeup bench)
gives the charge and release terms. The model is then run at all seven levels and measured as the
pa bench measures, and `pout_error_db`, the largest error over all of them, is held to 0.5 dB
(model_agreement). The project's row drive_margin holds the model's output drop for 3 dB less
drive to 0.8 dB at typ.

The table gives the figures of `/usr/bin/time -v signoff sim signoff/kerpa.toml model --corner
CORNER`, run on 2026-12-23 on the circuit before the power step, and was not repeated since. Where
a cell holds two figures, the first comes from the transistors (extracted core) and the second from
the fitted model in the same run. On the circuit of this commit (three extracted leaves, the
`.ci/run` of 2026-12-24) the largest output-power error is 0.173, 0.156, 0.125 and 0.156 dB at typ,
slow_cold, slow_hot and fast_hot, and the output drop for 3 dB less drive 0.35, 0.38, 0.49 and
0.59 dB.

| Figure                                              | Limit     | typ           | slow_cold     | slow_hot      | fast_hot    |
|-----------------------------------------------------|-----------|---------------|---------------|---------------|-------------|
| Largest output-power error, seven levels (dB)       | ≤ 0.5     | 0.096         | 0.118         | 0.093         | 0.075       |
| Largest output-power error, held-out levels (dB)    |           | 0.096         | 0.118         | 0.093         | 0.075       |
| Output power at 0 dBm (dBm)                         |           | 8.40 / 8.38   | 7.83 / 7.80   | 6.53 / 6.50   | 8.42 / 8.39 |
| Output drop for 3 dB less drive, model (dB)         | ≤ 0.8 typ | 0.39          | 0.39          | 0.48          | 0.50        |
| Saturated output, model (dBm)                       |           | 8.58          | 8.09          | 6.76          | 8.58        |
| Largest PAE error (points)                          |           | 0.38          | 0.52          | 0.29          | 0.23        |
| Largest second-harmonic error (dB)                  |           | 0.67          | 3.30          | 0.82          | 0.78        |
| VBF move when RF starts at 0 dBm (mV)               |           | -3.02 / -2.99 | -8.90 / -8.70 | -6.94 / -6.84 | 0.97 / 0.96 |
| VBF within 0.5 mV of its driven level, model (ns)   |           | 58            | 306           | 160           | 97          |
| VBF within 1 % after bias_on (ns)                   |           | 300 / 299     | 434 / 143     | 387 / 380     | 227 / 232   |
| Largest VBF error from 100 ns after bias_on (%)     |           | 1.5           | 4.7           | 3.4           | 1.8         |
| Stage current within 2 % after release (ns)         |           | 78 / 60       | 136 / 128     | 86 / 25       | 54 / 48     |
| Largest idle-current error from release + 20 ns (%) |           | 10.8          | 14.6          | 16.2          | 8.3         |
| CPU of the bench (s)                                |           | 419           | 441           | 432           | 445         |
| Wall time of the bench (s)                          |           | 178           | 189           | 189           | 190         |

The worst level is −8 dBm, held out, at every corner. At slow_cold VBF reaches 98.5 % in 150 ns and
then rises to 101.5 % at 300 ns before it decays over about 0.8 µs, which the two charge terms do
not follow, so the model settles early there. After the release the transistors' idle current
overshoots more than the model's, whose kick follows the move of VBF alone. The second harmonic is
fitted as one exponential in the drive amplitude, which misses by 3.3 dB at slow_cold.
`doc/design_notes.rst` (section 6) lists the failures met while the model was built.

The planted fault `cc_small` (`tests/faults/cc_small.patch`) enters Cc as one unit of its 3 by 3
array. On a copy of the tree with the fault, rebuilt with `make all`, the model bench at typ gave
a drop of 1.17 dB (5.73 and 6.93 dBm at −3 and 0 dBm on the transistors), so drive_margin failed,
while the output at 0 dBm still met the pout row's 6 dBm.

The long records are made on the model, each corner fitted by its own model bench run: `make
records` sweeps the drive from −20 to +3 dBm in 0.5 dB steps and the band from 2.40 to 2.48 GHz at
every corner, and writes `doc/records.rst`, `doc/drive.png` and `doc/band.png`. `make
wakeup-check` runs the wake-up with 0 dBm present from t = 0 on the model to 10 µs after EN, and
one transistor run of the same stimulus at typ to 2.6 µs, and compares them. The datasheet
(section 8) gives their figures.


## Logic

The sequencer's own bench (`bench/kerpa_seq_tb.sv`, `make logic`) checks its states, their lengths
and every EN edge on the RTL and on the Yosys netlist in Icarus. Its reset test checks every output
at both clock edges of each of the 16 cycles from power-up to the first EN, and at each output
change, and fails on any unknown value. It checks the segment enables against the code in every
state, every code change in ON with its latency and READY held high, and the two PWR bits changed
2 ns either side of a clock edge in both orders, where no intermediate code may reach the segments
(1379 checks, 0 failures on both netlists). A copy of the RTL without the agreement rule gave 24
failures, all in those skewed changes. The seqmodel bench (`model/seq_model_bench.tcl`) runs the RTL
through d_cosim around the model, whose settling terms it fits to its own 2 µs transistor
wake-up at the corner. It checks READY against the model's settled VBF and output over two
wake-ups and prints its failed checks (row sequencer_on_model, 0 at every corner, 35 s of CPU at
typ).


The sequencer (`rtl/kerpa_seq.sv`) is synthesised, placed and routed by the stock
OpenROAD-flow-scripts flow for ihp-sg13g2 under `$FLOW_HOME`, from `flow/config.mk` and
`flow/constraint.sdc`. `make flow` runs `flow/run_flow.tcl`, which builds it afresh in `build/flow`
on two threads. The slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners of the kit are
timed together, with derates of 0.95 early and 1.05 late on cells and nets. The script reads the
flow's final metrics and its slack table of each corner (`flow/corner_slack.tcl`) and the detailed
router's violation count, and prints the worst over both corners. A missing report or a failed
step prints no figure and fails. The `flow` bench of `signoff/kerpa.toml` runs the same command.

The clock gate stays a latch and an AND gate in the RTL. Synthesis maps them to sg13g2_dllrq_1 and
sg13g2_and2_1, and OpenSTA times the enable with its own clock-gating check. EN and the outputs
have no timing relation to CLK, so each is held to 5 ns by set_max_delay, and EN has no hold
check. The flow's `make lvs` is not run, because the platform names no LVS deck, so it writes
"LVS not supported on this platform" and exits 0 without a comparison.

`signoff sim signoff/kerpa.toml flow --out build/flowsim` of 2026-12-23 gave the figures below on
this commit. The setup slack is set by the 5 ns bound from EN to the segment flops' reset; the PWR
pins, bounded like EN, have 4.71 ns at slow.

| Figure                         | Limit | slow  | fast  |
|--------------------------------|-------|-------|-------|
| Worst setup slack (ns)         | ≥ 0   | 3.747 | 4.517 |
| Worst hold slack (ns)          | ≥ 0   | 0.229 | 0.067 |

The routed block is summarised below from the same run.

| Figure                         | Result        |
|--------------------------------|---------------|
| Detailed routing violations    | 0 (limit 0)   |
| Standard cells, fill aside     | 139           |
| Flops and latch                | 24            |
| Cell area (µm²)                | 2268          |
| Die (µm)                       | 124 by 124    |
| signoff sim wall, user CPU (s) | 75, 73        |

## Use

Required tools: ngspice 45, OpenVAF, xschem, Icarus Verilog, Yosys, Magic, netgen, KLayout with its
Python module, Tcl 8.6 with tcllib, GNU make and GNU time, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (and Python 3 with PyYAML), the IHP SG13G2 0.3.0 PDK under `$PDK_ROOT`, and `signoff`,
the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off.

Run the whole circuit at the typical corner and print its figures:

    make typ

Run the tests (the command that CI calls):

    make test

Run the sequencer through the stock OpenROAD flow and print its slack and violation figures:

    make flow

Fit the behavioural model at one corner and compare it with the extracted core (`make all`
first):

    signoff sim signoff/kerpa.toml model --corner typ

Build the sizing tables and compare the output-stage calculator with ngspice at the load (see
`doc/calc_check.rst`); `make calc-grid` runs the calculator over its sizing grid:

    make calc-check

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does all of
it on a clean clone.

The sources are arranged by the step of the flow that uses them.

| Folder     | Contents                                                                       |
|------------|--------------------------------------------------------------------------------|
| `xschem/`  | leaf schematics: driver, output stage, bias block, power-down network          |
| `netlist/` | hand-written SPICE of the core and the macro above the leaves                  |
| `rtl/`     | the wake-up sequencer in SystemVerilog                                         |
| `bench/`   | ngspice decks of the benches, their shared parts in `bench/inc/`, the RTL bench |
| `layout/`  | Magic scripts of the drawn leaves, the shared drawing, extraction, GDS fix-ups |
| `sizing/`  | device characterization, the output-stage calculator and its check             |
| `model/`   | the Verilog-A model, its fit, bench and records, and the sequencer on it       |
| `tcl/`     | waveform measurements, bench post-processing, the top bench, gates to SPICE    |
| `flow/`    | the sequencer through the stock OpenROAD flow                                  |
| `signoff/` | configurations, the locked limits and the pending list                         |
| `tests/`   | tests of the measurements, calculator and model fit; cases and planted faults  |
