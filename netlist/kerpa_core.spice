* ------------------------------------------------------------------------------
* kerpa_core.spice -- driver and output stage, the drawn core
* ------------------------------------------------------------------------------
.subckt kerpa_core RFIN RFOUT VG VBF VCAS IBD EN VDD VSS
xdriver RFIN VG IBD EN VDD VSS     kerpa_driver
xpa     VG VBF VCAS RFOUT VSS      kerpa_pa
.ends kerpa_core
