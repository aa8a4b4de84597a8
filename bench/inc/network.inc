* ---------------------------------------------------------------
* network.inc -- off-core drain feed and output match
* ---------------------------------------------------------------

.subckt kerpa_network VPA RFOUT LOAD VSS

* Element values
.param f0     = 2.44e9
.param ql     = 10
.param qc     = 50
.param rload  = 50
.param ld     = 8.5e-9
.param cm     = 0.9e-12
.param lm     = 5.5e-9
.param cb     = 3.0e-12

* Loss as series resistance at f0
.param w0     = {2*3.14159265*f0}
.param r_ld   = {w0*ld/ql}
.param r_cm   = {1/(w0*cm*qc)}
.param r_lm   = {w0*lm/ql}
.param r_cb   = {1/(w0*cb*qc)}

* LD: drain feed, 130 ohm at f0, tunes out the stack and CM
LD   VPA  nld   {ld}
RLD  nld  RFOUT {r_ld}
* CM: shunt C of the match
CM   RFOUT ncm  {cm}
RCM  ncm  VSS   {r_cm}
* LM: series arm lifts 50 ohm to 110 ohm at RFOUT
LM   RFOUT nlm  {lm}
RLM  nlm  ncb   {r_lm}
* CB: DC block, 22 ohm at f0; 14 dB of 2f0 rejection, 75 % efficiency
CB   ncb  nrcb  {cb}
RCB  nrcb LOAD  {r_cb}

.ends kerpa_network
