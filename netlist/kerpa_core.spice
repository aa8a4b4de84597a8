* ------------------------------------------------------------------------------
* kerpa_core.spice -- driver and output stage, the drawn core
* ------------------------------------------------------------------------------
.subckt kerpa_core RFIN RFOUT VG VBF VCAS0 VCAS1 VCAS2 VCAS3 IBD EN VDD VSS
xdriver RFIN VG IBD EN VDD VSS                        kerpa_driver
xpa     VG VBF VCAS0 VCAS1 VCAS2 VCAS3 RFOUT VSS      kerpa_pa
.ends kerpa_core
