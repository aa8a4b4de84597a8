** output stage whose first cascode segment lost its junctions
.subckt kerpa_pa VG VBF VCAS0 VCAS1 VCAS2 VCAS3 RFOUT VSS
XM2S0 RFOUT VCAS0 X VSS sg13_hv_nmos w=92u l=0.45u ng=23 m=1
XM2S1 RFOUT VCAS1 X VSS sg13_hv_nmos w=44u l=0.45u ng=11 m=1 as=9.56p ad=8.36p ps=56.78u pd=48.18u
XM2S2 RFOUT VCAS2 X VSS sg13_hv_nmos w=80u l=0.45u ng=20 m=1 as=16.4p ad=15.2p ps=96.2u pd=87.6u
XM2S3 RFOUT VCAS3 X VSS sg13_hv_nmos w=424u l=0.45u ng=106 m=1 as=81.76p ad=80.56p ps=472.9u pd=464.3u
XM1 X VG VSS VSS sg13_lv_nmos w=320u l=0.13u ng=160 m=1 as=61.4p ad=60.8p ps=385.4u pd=380.8u
.ends
