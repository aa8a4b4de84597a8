* ------------------------------------------------------------------------------
* seq_rtl.inc -- sequencer RTL in Icarus through d_cosim
* ------------------------------------------------------------------------------
* The bridges sit behind the macro's kit input and output cells, so every
* analog node is driven by transistors.
.subckt kerpa_seq clk en bias_on fast_charge clamp_release ready VDD VSS
ain  [clk en] [clk_d en_d]                                seq_in
aseq [clk_d en_d] [bias_d fast_d release_d ready_d]       seq_rtl
aout [bias_d fast_d release_d ready_d] [bias_on fast_charge clamp_release ready]  seq_out
.model seq_in  adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/kerpa_seq.vvp"]
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.ends kerpa_seq
