# ------------------------------------------------------------------------------
# synth_seq.tcl -- synthesises the sequencer into sg13g2 cells
# ------------------------------------------------------------------------------
# usage: yosys -c flow/synth_seq.tcl  (writes build/seq/kerpa_seq_gates.json)
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/seq

read_slang rtl/kerpa_seq.sv
hierarchy -top kerpa_seq
synth -top kerpa_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
stat -liberty $liberty
write_verilog -noattr build/seq/kerpa_seq_gates.v
write_json build/seq/kerpa_seq_gates.json
