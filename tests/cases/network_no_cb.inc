* ---------------------------------------------------------------
* network.inc -- off-core drain feed and output match
* ---------------------------------------------------------------

.subckt kerpa_network VPA RFOUT LOAD VSS

* Element values
.param f0     = 2.44e9
.param ql     = 10
.param qc     = 50
.param rload  = 50
.param ld     = 7.5e-9
.param cm     = 1.0e-12
.param lm     = 7.2e-9

* Loss as series resistance at f0
.param w0     = {2*3.14159265*f0}
.param r_ld   = {w0*ld/ql}
.param r_cm   = {1/(w0*cm*qc)}
.param r_lm   = {w0*lm/ql}
.param r_cb   = {1/(w0*cb*qc)}

* LD: drain feed, 115 ohm at f0, tunes out part of the shunt C
LD   VPA  nld   {ld}
RLD  nld  RFOUT {r_ld}
* CM: shunt C of the match, tuned on the pa bench with the M2 drain C
CM   RFOUT ncm  {cm}
RCM  ncm  VSS   {r_cm}
* LM: series arm lifts 50 ohm to 120 ohm, rings with CB near 1.55 f0
LM   RFOUT nlm  {lm}
RLM  nlm  ncb   {r_lm}
* CB: DC block, its 40 ohm at f0 puts the arm series resonance below 2f0
CB   ncb  nrcb  {cb}
RCB  nrcb LOAD  {r_cb}

.ends kerpa_network
