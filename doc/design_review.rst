.. ------------------------------------------------------------------------------
.. design_review.rst -- review findings of the plan and their cover
.. ------------------------------------------------------------------------------

=====================
kerpa design review
=====================

1. Findings
===========

The plan was reviewed before any circuit work by reviewers who had only the specification and the
plan. Each worked concrete cases through it and reported faults with their failing case. Every
finding below was accepted and the plan was changed before design started. No requirement was
eased. The last column gives what has been run so far for each finding, with its result.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run so far
   * - R1
     - A cascode gate on the core rail starves M2: at slow_cold VCAS of 1.08 V leaves about 0.2 V of overdrive over the 0.72 V sg13_hv threshold.
     - serious
     - VPA is a pin. A replica stack on VPA sets VCAS one sg13_hv gate-source voltage above an sg13_lv drain held near 0.55 V (now 0.68 V). M2 is sized at slow_cold.
     - calculator at slow_cold; pa pout at slow_cold and slow_hot; pa vds_lv_max_v at fast_hot
     - Calculator at slow_cold (tclsh tcl/calculator.tcl design, 4.5 s, 2026-12-23): VGQ 0.578 V, VCAS 1.62 V, +5.25 dBm and 23.1 % PAE predicted at the load. pa: +4.88 dBm at slow_cold and +3.61 dBm at slow_hot (limit +6, open). lv drain peak 0.94 V at fast_hot.
   * - R2
     - The power and PAE budget does not close at the slow corners once the DC drop in LD and the corner loss are counted.
     - serious
     - Budgets are closed at the slow corners first (+6.5 dBm, PAE 20 %), with the stage at 20 mW, the driver at 2.5 mW and I0 rLD counted.
     - calculator grid at four corners; pa at both slow corners, power per rail
     - pa slow_cold: VPA 11.03 mW, VDD 1.58 mW, PAE 22.0 %. pa slow_hot: VPA 9.90 mW, VDD 1.76 mW, PAE 17.0 % (open). The calculator, now with the driver's real waveform and the network's loss, is within 0.35 dB of its check decks at the load (make calc-check, 2026-12-23) and -1.1 to +0.4 dB from the pa figures at the four corners and both supply crossings.
   * - R3
     - The second-harmonic budget fails: a clipped cosine gives I2/I1 of -7 dB at class B, and the network gives at most about 17 dB of 2f0 rejection.
     - serious
     - Near-square drive near class B, I2/I1 from the calculator at every corner, Ropt of at least 120 ohm, CB part of a series-resonant arm. Named the main risk.
     - calculator test on a square-law device; calc-check; pa h2 at four corners and ten mismatch samples
     - Square-law test passes. calc-check (2026-12-23): I2/I1 within 2.0 dB of ngspice over its sample, -12.0 to -16.6 dB simulated at the built design's six supply points. pa h2: -31.2 dBc at typ, -29.1 to -29.6 dBc at the other corners, -33.7 to -29.6 dBc over ten mismatch samples at typ (open).
   * - R4
     - The loop bench's peaking figure fails a sound driver when AC current is injected at the input.
     - serious
     - Stimulus from the 50 ohm source through Cin, greatest gain 0.1 to 10 GHz over its 2.44 GHz value, closed-loop bandwidth of at least 3 f0.
     - loop at four corners; a planted under-damped feedback must fail it
     - loop: 0.02, 2.68, 1.14 and 0.55 dB at typ, slow_cold, slow_hot and fast_hot. slow_cold is open, so the planted fault waits for a met row.
   * - R5
     - Bias-node charge from 0 V is slew-limited, and an nMOS switch cannot pass 0.8 V on a 1.08 V rail.
     - serious
     - The CHARGE budget counts slew and settling from 0 V at slow_cold, the fast-charge switch is a transmission gate.
     - wakeup at slow_cold printing VBF at the end of CHARGE; bias_settled row
     - wakeup slow_cold: VBF 0.5805 V at the end of CHARGE against 0.5810 V final (0.087 %), 0.026 % at READY.
   * - R6
     - The long benches miss their CPU time if the sequencer runs as kit-cell transistors and RF covers the whole wake-up.
     - serious
     - RTL through d_cosim in top and wakeup, kit input and output cells as transistors, gate-level logic only in pdn, RF from SETTLE to 0.2 us after READY.
     - timed top at slow_cold
     - top: 294 s of CPU at typ and 320 s at slow_cold, one core each.
   * - R7
     - The self-biased driver's current grows 3 to 5 times from typ to fast_hot.
     - moderate
     - The driver's current comes from a header mirrored from IREF.
     - pa power per rail at fast_hot and slow_cold
     - VDD power (driver, bias and logic): 2.51 mW typ, 1.58 mW slow_cold, 4.01 mW fast_hot. The header ratio was doubled for gate swing, so fast_hot is 60 % over typ (target 30 %).
   * - R8
     - Flops clocked in power-down cost 2 to 3 uA at 32 MHz and fast_hot.
     - moderate
     - EN gates CLK at the sequencer's input, logic share 3 uA.
     - pdn at fast_hot with CLK running
     - pdn fast_hot: 2.33 uA on both rails with the synthesised sequencer as transistors. The logic share is not printed apart, because it shares VDD with the analog blocks.
   * - R9
     - READY follows a fixed count whether IREF is present or not.
     - moderate
     - The port table states that IREF is present within 0.1 us of EN, and the benches apply it so.
     - wakeup with IREF starting with EN
     - wakeup and top start IREF with EN, ramped over 20 ns.
   * - R10
     - The sg13_hv drain-source crest can reach 3.0 to 3.3 V at fast_hot and no row measured it.
     - moderate
     - pa prints vds_hv_max_v, held to the kit's 3.3 V by a row of the project's own.
     - pa at fast_hot
     - pa fast_hot: 2.12 V.
   * - S1
     - Second review: the pa and top benches read before the gate bias has settled under drive, so the h2, PAE and settle figures can pass while the settled amplifier misses them.
     - serious
     - The VG clamp is an sg13_hv device of 0.5/4 um (22 pA under drive). The bias still moved under drive, because the driver's mean output shifts when RF starts and the charge on Cc is drawn from Cf. The pa bench now presets Cc, VG and VBF at the driven levels found by two short passes, and prints the remaining move as vbf_move_mv, held to 2 mV by the project's row bias_step.
     - pa, row bias_step
     - pa without the preset: VBF 14.5 mV low at typ in the read window. With it: -2.37 mV at typ, -1.36 to -2.24 mV at the other corners (typ and fast_hot open, listed). Output power differs by 0.18 dB at typ, so top's final level lies within about 0.2 dB of the settled one.
   * - S2
     - Second review: the second harmonic is designed at one ratio of the two supplies only.
     - serious
     - The calculator includes VDD/VPA of 1.32/1.62 V and 1.08/1.98 V. Rows of the project's own hold pa h2 at both and pa pout at 1.08/1.98 V.
     - calculator map; pa rows h2_vdd_high_vpa_low, h2_vdd_low_vpa_high, pout_vdd_low_vpa_high
     - pa typ: -33.5 dBc at 1.32/1.62 V (met), -28.6 dBc (open) and +6.25 dBm (met) at 1.08/1.98 V.
   * - S3
     - Second review: the model's agreement is taken at the drive levels used to fit it.
     - moderate
     - Transistor runs at two or more further levels between the fitted ones, kept out of the fit and counted in pout_error_db.
     - model bench
     - Not built yet. The rule is in the pending row of model_agreement.
   * - S4
     - The cascode gate had no RF ground. On the pa bench VCAS swung from 0.91 to 1.53 V at typ and the output fell to -10.7 dBm.
     - serious
     - A 10 pF cap_cmim on VCAS inside kerpa_pa. The replica's 35 uA needs about 0.5 us to charge it, more than the 62 ns of the planned RELEASE state, so the cascode gate is now released with bias_on at the start of CHARGE and the sequencer drives bias_on, fast_charge and ready only. SETTLE lasts 10 cycles so READY keeps its time.
     - pa, wakeup, top; sequencer bench
     - pa typ: +6.58 dBm, top typ: +6.44 dBm. wakeup: READY at 1.654 us at every corner. Sequencer bench: 0 failures on the RTL and on the synthesised netlist.

Rows R1 to R10 come from the review of the plan. S1 to S3 come from a second reading of the plan,
and S4 from the first simulation of the whole circuit, which changed the wake-up sequence. The
change was checked against the cases that the first review found sound: READY still rises 1.59 to
1.66 us after EN, EN falling in CHARGE or SETTLE still clears every output at once, and the
quiescent current now ramps with VBF during CHARGE instead of starting at RELEASE.

Every run in the last column is a schematic run of 2026-12-22 with ``signoff sim``, unless it names
another command.
