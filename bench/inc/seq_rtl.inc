* ------------------------------------------------------------------------------
* seq_rtl.inc -- sequencer RTL in Icarus through d_cosim
* ------------------------------------------------------------------------------
* The bridges sit behind the macro's kit input and output cells, so every
* analog node is driven by transistors.
*
* The Icarus shim of d_cosim fills the module's input ports from the input
* vector and its output ports into the output vector by position, not by name,
* so the vectors keep the port order of rtl/kerpa_seq.sv.
.subckt kerpa_seq clk en pwr0 pwr1 bias_on fast_charge seg0 seg1 seg2 seg3 ready VDD VSS
ain  [clk en pwr0 pwr1] [clk_d en_d pwr0_d pwr1_d]                      seq_in
aseq [clk_d en_d pwr0_d pwr1_d]
+    [bias_d fast_d seg0_d seg1_d seg2_d seg3_d ready_d]                 seq_rtl
aout [bias_d fast_d seg0_d seg1_d seg2_d seg3_d ready_d]
+    [bias_on fast_charge seg0 seg1 seg2 seg3 ready]                    seq_out
.model seq_in  adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/kerpa_seq.vvp"]
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.ends kerpa_seq
