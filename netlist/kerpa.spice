* ------------------------------------------------------------------------------
* kerpa.spice -- the kerpa macro and its analog part
* ------------------------------------------------------------------------------
* kerpa_seq comes from the bench: the RTL through d_cosim, or the synthesised
* kit-cell netlist.

* ------------------------------------------------------------------------------
* Analog part: core, bias and power-down network
* ------------------------------------------------------------------------------
* The VCAS replica's loop closes here, where VCASFB meets VCASR, so that the
* biasloop bench can open it at this joint. That bench repeats these three
* lines and must follow any change to them.
.subckt kerpa_analog RFIN RFOUT IREF BIAS_ON FAST SEG0 SEG1 SEG2 SEG3 VDD VPA VSS
xcore RFIN RFOUT VG VBF VCAS0 VCAS1 VCAS2 VCAS3 IBD BIAS_ON VDD VSS    kerpa_core
xbias IREF IBD VB VBF VCASR VCASR VCASREF BIAS_ON FAST VDD VPA VSS     kerpa_bias
xpdn  VG VB VBF VCASR VCASREF VCAS0 VCAS1 VCAS2 VCAS3 BIAS_ON FAST
+     SEG0 SEG1 SEG2 SEG3 VDD VPA VSS                                  kerpa_pdn
.ends kerpa_analog

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
.subckt kerpa RFIN RFOUT EN CLK PWR0 PWR1 IREF READY VDD VPA VSS

* input cells
xen_in    en_core    EN    VDD VSS  sg13g2_buf_1
xclk_in   clk_core   CLK   VDD VSS  sg13g2_buf_1
xpwr0_in  pwr0_core  PWR0  VDD VSS  sg13g2_buf_1
xpwr1_in  pwr1_core  PWR1  VDD VSS  sg13g2_buf_1

* sequencer
xseq clk_core en_core pwr0_core pwr1_core bias_seq fast_seq
+    seg0_seq seg1_seq seg2_seq seg3_seq ready_seq VDD VSS  kerpa_seq

* output cells: each drives a switch bank, READY drives the pin
xbias_out  bias_on  bias_seq   VDD VSS  sg13g2_buf_2
xfast_out  fast     fast_seq   VDD VSS  sg13g2_buf_2
xseg0_out  seg0     seg0_seq   VDD VSS  sg13g2_buf_2
xseg1_out  seg1     seg1_seq   VDD VSS  sg13g2_buf_2
xseg2_out  seg2     seg2_seq   VDD VSS  sg13g2_buf_2
xseg3_out  seg3     seg3_seq   VDD VSS  sg13g2_buf_2
xready_out READY    ready_seq  VDD VSS  sg13g2_buf_2

xanalog RFIN RFOUT IREF bias_on fast seg0 seg1 seg2 seg3 VDD VPA VSS  kerpa_analog
.ends kerpa
