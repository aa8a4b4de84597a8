<!-- ------------------------------------------------------------------------
     README.md -- kerpa switchable 2.4 GHz power amplifier macro
     ------------------------------------------------------------------------ -->
# kerpa

kerpa is a power-switchable 2.4 GHz power-amplifier macro for IHP SG13G2. It delivers +6 dBm into
50 Ω from a 0 dBm drive as the transmit output of an IEEE 802.15.4 radio that sleeps between
packets. A resistive-feedback inverter drives a cascode output stage (sg13_lv under sg13_hv) near
class B, a replica bias generator mirrors a 10 µA reference, a power-down network clamps the gates
while the macro sleeps, and a SystemVerilog sequencer on the 32 MHz clock raises READY once the
bias has settled.

```
          VDD 1.08-1.32 V                        VPA 1.62-1.98 V --------------+
            |                                      |                           |
RFIN --Cin-[driver: inverter, Rfb, IREF header]-Cc-+-VG-[M1 lv]-X-[M2 hv]-RFOUT-LD (off-core)
 50 ohm             ^ bias_on                      |          ^ VCAS   |
                                                   Rg         | Ccas   +-CM-LM-CB-50 ohm (off-core)
IREF --[replica bias]--VB--Rf--VBF-----------------+    [VCAS replica on VPA]
            ^ bias_on        |Cf  ^ fast_charge                ^ bias_on
EN, CLK --[sequencer]------------------------------------------------------- READY
```

## Results

The figures below come from the schematic (leaf cells netlisted from xschem, every block as
transistors) with `signoff sim signoff/kerpa.toml BENCH --corner CORNER`, run on 2026-12-22. Each
bench is one plain ngspice deck in `bench/`. The datasheet (`doc/datasheet.rst`) has every row.

| Figure                                   | Limit      | typ    | slow_cold | slow_hot | fast_hot | Bench    |
|------------------------------------------|------------|--------|-----------|----------|----------|----------|
| Output power, whole circuit (dBm)        | ≥ 6        | 6.44   | 4.46      | 3.24     | 6.09     | top      |
| Output power, bias held on (dBm)         | ≥ 6        | 6.58   | 4.88      | 3.61     | 6.12     | pa       |
| Power-added efficiency (%)               | ≥ 18       | 24.2   | 22.0      | 17.0     | 19.9     | pa       |
| Second harmonic (dBc)                    | ≤ -30      | -31.2  | -29.6     | -29.4    | -29.1    | pa       |
| Active power, both rails (mW)            | ≤ 30 (typ) | 17.7   |           |          |          | pa       |
| Least Rollett K, 0.1 to 10 GHz           | > 1        | 21.7   | 41.6      | 31.8     | 24.0     | sparam   |
| Driver peaking (dB)                      | ≤ 2        | 0.02   | 2.68      | 1.14     | 0.55     | loop     |
| Enable to READY (µs)                     | ≤ 2        | 1.654  | 1.654     | 1.654    | 1.654    | wakeup   |
| Bias error at READY (%)                  | ≤ 2        | 0.063  | 0.026     | 0.045    | 0.086    | wakeup   |
| Power-down current (µA)                  | ≤ 10       |        |           |          | 2.33     | pdn      |
| VCAS replica loop phase margin (°)       | ≥ 45       | 100.0  | none      | none     | 92.6     | biasloop |

At slow_cold and slow_hot the VCAS replica's loop gain stays below 0 dB at every frequency
(-7.1 and -10.6 dB at DC), so it has no phase margin there (`doc/design_notes.rst`, 1.5).
Rows not met, and parts of the specification not built yet, are listed in `signoff/pending`.

## Layout

The drawn core (`kerpa_core`, the driver and the output stage) is placed by one Magic Tcl script,
`layout/kerpa_core.tcl`, from the kit's device generators. Every size is taken from the tables at
the top of the script: fingers, finger width, length and contact coverage of each transistor,
resistor sizes, and the unit side and array of each MIM capacitor. A resize is a change of those
tables followed by `make layout`.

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
half carries at most 12.5 mA of the 25 mA peak. Ccas stands over the stack and Cc between the
driver and the stack.

The large devices (M1, M2, MP, MN) and MD are contacted over a third of each finger's width. Metal1
columns 0.21 µm apart couple about 0.19 fF/µm, and with full contacts the extraction gave 146 fF on
`out` and 208 fF on X. The silicided diffusion carries the current along the rest of the finger.
Extraction has no resistance, so the added source and drain resistance is not simulated.

The capacitor arrays are those of the schematics: Cc 9 units of 23.33 µm, Ccas 9 of 27.33 µm, Cdec
4 of 29 µm, Cin one of 18 µm and Cp one of 40 µm. Magic's generator stops at 30 µm a side, while
the kit's rules allow up to 5625 µm² a MIM, so the script raises the generator's limit for Cp.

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

| Net                  | Total (fF) | Largest parts (fF)                        |
|----------------------|------------|-------------------------------------------|
| out (driver output)  | 99.7       | VDD 34.1, VSS 33.7, VG 22.3 (across Cc)   |
| in (driver input)    | 40.8       | VSS 29.6, pg 5.7 (across Cp)              |
| pg (MP gate)         | 64.9       | VDD 33.2, VSS 19.5                        |
| VG                   | 135.1      | VSS 103.5, out 22.3                       |
| X                    | 119.6      | VSS 70.2, RFOUT 26.9, VCAS 13.6           |
| RFOUT                | 74.4       | VSS 32.8, X 26.9                          |
| VCAS                 | 137.9      | VSS 109.5 (across Ccas)                   |

The drawn core passed these checks in `signoff run signoff/kerpa_core.toml`, and again with
`--only drc,lvs,pex,faults` after the VCAS regulator was merged.

| Check or figure                        | Result        |
|----------------------------------------|---------------|
| DRC, the kit's KLayout deck            | 0 errors      |
| LVS, Magic and netgen                  | match         |
| Planted fault (unconnected column)     | caught by LVS |
| Size (µm)                              | 377 by 115    |
| Area (µm²)                             | 43469         |
| Extracted wiring capacitance (fF)      | 656           |

The pa bench (`bench/pa_core.sp`) simulates the extracted core with the schematic bias and
power-down network. The figures below are from `signoff sim signoff/kerpa_core.toml pa --corner
CORNER --samples 0` after the regulator was merged. The schematic rows are the same bench on the
schematics with their wire loads, at commit 85bd782. The whole run before that merge gave 8.37,
7.82, 6.47 and 8.37 dBm.

| Figure                          | typ    | slow_cold | slow_hot | fast_hot |
|---------------------------------|--------|-----------|----------|----------|
| Output power (dBm), limit ≥ 6   | 8.41   | 7.85      | 6.54     | 8.42     |
| Same, schematic                 | 8.43   | 7.82      | 6.51     | 8.48     |
| Power-added efficiency (%)      | 24.6   | 25.2      | 20.6     | 22.9     |
| Same, schematic                 | 24.2   | 24.5      | 20.1     | 22.8     |
| Second harmonic (dBc)           | -37.3  | -37.3     | -38.7    | -32.5    |
| Same, schematic                 | -36.0  | -35.8     | -36.9    | -32.7    |
| DC power, both rails (mW)       | 26.7   | 22.6      | 20.0     | 28.8     |
| Same, schematic                 | 27.1   | 23.1      | 20.3     | 29.3     |

One ngspice run of the typ deck that the whole run left took 43 CPU seconds, and 57 in a second
timing on a busier machine. The whole-macro configuration (`signoff/kerpa.toml`) still simulates
the driver and output stage as schematics, now without their wire loads (`signoff/pending`).

![Drawn core](doc/kerpa_core_layout.png)

## Use

Required tools: ngspice 45, xschem, Icarus Verilog, Yosys, Tcl 8.6 with tcllib, GNU make, the IHP
SG13G2 0.3.0 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off.

Run the whole circuit at the typical corner and print its figures:

    make typ

Run the tests (the command that CI calls):

    make test

Build the sizing tables and compare the output-stage calculator with ngspice at the load (see
`doc/calc_check.rst`); `make calc-grid` runs the calculator over its sizing grid:

    make calc-check

`make signoff` runs `signoff run` on both configurations in `signoff/`, and `.ci/run` does all of
it on a clean clone.
