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

Each bench is one plain ngspice deck in `bench/`, run on 2026-12-23 with
`signoff sim signoff/kerpa.toml BENCH --corner CORNER` on the circuit of this commit. Each cell
gives two figures: the schematic (`--schematic`: every leaf netlisted from xschem, kerpa_bias and
kerpa_pdn with their estimated wire loads, kerpa_core without) and then the extracted core (the
drawn kerpa_driver and kerpa_pa from `make pex`, with the schematics of kerpa_bias and kerpa_pdn).
The pa runs include ten mismatch samples at each corner on the extracted core and at typ on the
schematic. The datasheet (`doc/datasheet.rst`) gives every row.

| Figure (schematic / extracted)         | Limit    | typ           | slow_cold     | slow_hot      | fast_hot      | Bench    |
|----------------------------------------|----------|---------------|---------------|---------------|---------------|----------|
| Output power, whole circuit (dBm)      | ≥ 6      | 8.72 / 8.42   | 8.18 / 7.84   | 6.92 / 6.54   | 8.73 / 8.43   | top      |
| Deviation from the settled level (dB)  | ≤ 1      | 0.001 / 0.001 | 0.006 / 0.005 | 0.002 / 0.002 | 0.002 / 0.003 | top      |
| Load power before release (dBc)        | ≤ -20    | -45.1 / -43.2 | -44.2 / -42.5 | -43.3 / -41.5 | -46.5 / -44.2 | top      |
| VBF 20 ns after READY, vs settled (mV) | ±2       | 0.19 / 0.20   | 1.23 / 1.21   | 0.60 / 0.60   | -0.13 / -0.11 | top      |
| Output power, bias held on (dBm)       | ≥ 6      | 8.71 / 8.40   | 8.16 / 7.83   | 6.90 / 6.53   | 8.73 / 8.42   | pa       |
| Power-added efficiency (%)             | ≥ 18     | 26.4 / 24.6   | 26.9 / 25.2   | 22.3 / 20.6   | 24.6 / 22.9   | pa       |
| Second harmonic (dBc)                  | ≤ -30    | -47.0 / -37.3 | -34.1 / -37.7 | -67.2 / -38.5 | -33.6 / -32.6 | pa       |
| Second harmonic, worst of ten samples  | ≤ -30    | -40.3 / -36.4 | — / -35.9     | — / -38.1     | — / -32.0     | pa       |
| Active power, both rails (mW)          | ≤ 30 typ | 26.7 / 26.6   | 22.8 / 22.6   | 20.1 / 19.9   | 28.8 / 28.8   | pa       |
| sg13_lv drain peak (V)                 | ≤ 1.2    | 1.08 / 1.06   | 0.95 / 0.95   | 0.93 / 0.94   | 1.07 / 1.07   | pa       |
| sg13_hv drain-source peak (V)          | ≤ 3.3    | 2.10 / 1.98   | 1.96 / 1.87   | 1.76 / 1.75   | 2.26 / 2.15   | pa       |
| VBF against VB when read (mV)          | ±2       | -0.51 / -0.47 | -0.75 / -0.68 | -0.51 / -0.48 | -0.20 / -0.18 | pa       |
| Least Rollett K, 0.1 to 10 GHz         | > 1      | 8.95 / 9.31   | 8.69 / 9.13   | 11.2 / 11.7   | 9.66 / 9.91   | sparam   |
| Driver peaking (dB)                    | ≤ 2      | 0.13 / 0.52   | 0.42 / 1.06   | 0.50 / 1.19   | 0.01 / 0.19   | loop     |
| VCAS regulator phase margin (°)        | ≥ 45     | 61.4 / 61.5   | 76.1 / 76.2   | 88.2 / 88.3   | 58.5 / 58.7   | biasloop |
| Enable to READY (µs)                   | ≤ 2      | 1.654 / 1.654 | 1.654 / 1.654 | 1.654 / 1.654 | 1.654 / 1.654 | wakeup   |
| Bias error at READY (%)                | ≤ 2      | 0.033 / 0.036 | 0.098 / 0.105 | 0.052 / 0.056 | 0.007 / 0.008 | wakeup   |
| Driver start-up (µs)                   | ≤ 2      | 0.87 / 0.88   | 1.27 / 1.29   | 0.99 / 1.01   | 0.59 / 0.60   | wakeup   |
| Power-down current (µA)                | ≤ 10     |               |               |               | 3.40 / 3.40   | pdn      |

At the supply crossings (typ process, `--at vdd=1.32 --at vpa=1.62` and `--at vdd=1.08 --at
vpa=1.98`) the pa bench gives -44.5 / -36.3 dBc at VDD 1.32 V with VPA 1.62 V, and -46.9 / -38.4
dBc with 9.34 / 8.98 dBm at VDD 1.08 V with VPA 1.98 V. On the schematic the second harmonic at
typ and slow_hot (-47.0 and -67.2 dBc) lies 10 and 29 dB below the extracted figure: there it sits
near a cancellation and moves far with small changes, as the ten mismatch samples at typ show
(-69.3 to -40.3 dBc on the schematic, -38.1 to -36.4 dBc extracted). The stretch goals
at typ (+9 dBm, 30 % PAE) are not reached. Parts of the specification not built yet are listed in
`signoff/pending`.

## Layout

The drawn core (`kerpa_core`, the driver and the output stage) is placed by one Magic Tcl script,
`layout/kerpa_core.tcl`, from the kit's device generators. Every size is taken from the tables at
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
| M2S0    | 23      | 92         | VCAS0 | 1 unit of 31.08 µm  |
| M2S1    | 11      | 44         | VCAS1 | 1 unit of 21.5 µm   |
| M2S2    | 20      | 80         | VCAS2 | 1 unit of 29 µm     |
| M2S3    | 106     | 424        | VCAS3 | 6 units of 27.33 µm |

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

    make layout        # build/layout/kerpa_core.gds and .mag
    make pex           # build/pex/kerpa_core.spice, the netlist that the sign-off simulates
    make layout-png    # doc/kerpa_core_layout.png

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

The extracted capacitance of the signal nets, each summed over all its coupling, is given below
(`make pex`). The first drawing of the core, for the earlier circuit, had 176 fF on `out`, 70 fF on
`in`, 99 fF on VG and 67 fF from X to RFOUT.

| Net                  | Total (fF) | Largest parts (fF)                             |
|----------------------|------------|------------------------------------------------|
| out (driver output)  | 99.9       | VDD 34.1, VSS 32.4, VG 22.3 (across Cc)        |
| in (driver input)    | 40.8       | VSS 29.6, pg 5.7 (across Cp)                   |
| pg (MP gate)         | 64.9       | VDD 33.2, VSS 19.5                             |
| VG                   | 135.0      | VSS 103.3, out 22.3                            |
| X                    | 126.0      | VSS 70.2, RFOUT 26.6, VCAS3 9.2                |
| RFOUT                | 79.8       | VSS 31.7, X 26.6, VCAS3 9.3, VCAS0 7.1         |
| VCAS0                | 43.9       | VSS 22.2 (across Ccas0), VCAS1 10.2            |
| VCAS1                | 37.4       | VSS 11.1 (across Ccas1), VCAS0 10.2, VCAS2 9.0 |
| VCAS2                | 38.8       | VSS 18.5 (across Ccas2), VCAS1 9.0             |
| VCAS3                | 107.3      | VSS 81.4 (across Ccas3), RFOUT 9.3, X 9.2      |

Most of the coupling between neighbouring VCAS nets lies between their lanes over the M2 row,
which run side by side 0.6 µm apart.

The drawn core with the segmented cascode passed these checks in `signoff run
signoff/kerpa_core.toml --only drc,lvs`, `--only pex` and `--only faults`. Its pa bench (core_pout)
has not been run on this drawing.

| Check or figure                        | Result          |
|----------------------------------------|-----------------|
| DRC, the kit's KLayout deck            | 0 errors        |
| LVS, Magic and netgen                  | match           |
| Planted fault (unconnected column)     | caught by LVS   |
| Size (µm)                              | 423.5 by 107.75 |
| Area (µm²)                             | 45630           |
| Extracted wiring capacitance (fF)      | 718             |

Both configurations simulate the extracted core. `signoff/kerpa_core.toml` holds the drawn checks
and core_pout on its own pa deck (`bench/pa_core.sp`); `signoff/kerpa.toml` simulates
`build/pex/kerpa_core.spice` in every bench of the macro, with the schematics of kerpa_bias,
kerpa_pdn and the kit's logic cells. Its figures are in the Results table above. Merged as above,
the benches of `signoff/kerpa.toml` take the CPU below on the extracted core at
typ (`/usr/bin/time -v signoff sim signoff/kerpa.toml BENCH --corner typ`, 2026-12-23, user time
of the whole command; one thread per ngspice run). They were taken on the drawing of the core
before the cascode was segmented.

| Bench    | ngspice runs                          | CPU (s) | CPU a run (s) | Budget a run |
|----------|---------------------------------------|---------|---------------|--------------|
| pa       | 13: nominal, 10 samples, 2 crossings  | 875     | 67            | 180          |
| sparam   | 1                                     | 2.7     | 2.7           |              |
| loop     | 1                                     | 2.6     | 2.6           |              |
| biasloop | 1                                     | 2.9     | 2.9           |              |
| wakeup   | 1                                     | 75      | 75            |              |
| pdn      | 1 (fast_hot only)                     | 71      | 71            |              |
| top      | 1                                     | 831     | 831           | 900          |
| model    | 9 transistor runs, 10 model runs      | 419     | 47            | 600 a corner |
| seqmodel | 2 transistor runs, 1 model run        | 35      | 17            |              |

The pa runs shared the machine with the top run, seven at a time. Four top runs at once with four
schematic top runs beside them took 841 to 949 s each.

![Drawn core](doc/kerpa_core_layout.png)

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

The model bench (`tcl/model_bench.tcl`, with the procedures of `tcl/model_fit.tcl`) fits the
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
CORNER`, run on 2026-12-23 on the circuit of this commit. Where a cell holds two figures, the first
comes from the transistors (extracted core) and the second from the fitted model in the same run.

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
failures, all in those skewed changes. The seqmodel bench (`tcl/seq_model_bench.tcl`) runs the RTL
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

`make signoff` runs `signoff run` on both configurations in `signoff/`, and `.ci/run` does all of
it on a clean clone.
