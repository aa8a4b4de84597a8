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
the top of the script: fingers, finger width, length and rows of each transistor, resistor sizes,
and the unit side and array of each MIM capacitor. A resize is a change of those tables followed by
`make layout`. Each transistor is drawn as rows of unit fingers with a dummy finger at each end and
a tap ring, and the rows are stacked between horizontal Metal2 buses that collect their drains and
sources. In the output stack each M2 row sits over an M1 row, so the two share the X bus. RFOUT, X
and the VSS source bus are 4 µm wide and are joined by 3 µm Metal3 straps. The header MH, its diode
MD and the inverter share one stack and one unit finger (2 µm by 0.3 µm for MH and MD). Cc, Cin,
Ccas and Cdec are arrays of square cap_cmim units, because the generator draws no unit over 30 µm
and the kit's rules allow no MIM over 5625 µm² (Ccas is 82 µm square).

    make layout        # build/layout/kerpa_core.gds and .mag
    make pex           # build/pex/kerpa_core.spice, the netlist that the sign-off simulates
    make layout-png    # doc/kerpa_core_layout.png

Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so `make layout` adds those
layers to the GDS with `layout/resistor_layers.py`. The sign-off simulates the project's own
extraction (`extracted` in `signoff/kerpa_core.toml`): Magic's capacitance-only extraction of the
flattened GDS with the parallel fingers of each device merged into one instance. Its capacitance
equals that of the sign-off's own extraction, but it has 39 devices where one device a finger gives
756. With one device a finger, `signoff sim signoff/kerpa_core.toml pa --corner typ --samples 0`
took 571 CPU seconds against 49 with the merged netlist, for output powers within 0.01 dB.

The drawn core passed these checks in `signoff run signoff/kerpa_core.toml`.

| Check or figure                        | Result        |
|----------------------------------------|---------------|
| DRC, the kit's KLayout deck            | 0 errors      |
| LVS, Magic and netgen                  | match         |
| Planted fault (unconnected column)     | caught by LVS |
| Area (µm²)                             | 38435         |
| Extracted wiring capacitance (fF)      | 1142          |

The same run's pa bench (`bench/pa_core.sp`) simulates the extracted core with the schematic bias
and power-down network, and gave the figures below. The CPU time is that of one ngspice run of the
deck that the run leaves.

| Figure                                 | typ    | slow_cold | slow_hot | fast_hot |
|----------------------------------------|--------|-----------|----------|----------|
| Output power (dBm), limit ≥ 6          | 6.76   | 2.70      | 2.55     | 6.71     |
| Power-added efficiency (%)             | 25.5   | 16.3      | 14.9     | 22.2     |
| Second harmonic (dBc)                  | -29.6  | -28.2     | -28.0    | -28.4    |
| DC power, both rails (mW)              | 17.5   | 9.8       | 10.3     | 20.2     |
| CPU of one pa run (s)                  | 47     | 45        | 47       | 46       |

The slow corners miss the output power row, as the schematic does (`signoff/pending`).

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
