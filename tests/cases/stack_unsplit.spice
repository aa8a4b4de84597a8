** output stage with one cascode on one gate net
.subckt kerpa_pa VG VBF VCAS RFOUT VSS
XM2 RFOUT VCAS X VSS sg13_hv_nmos w=384u l=0.45u ng=96 m=1 as=74.16p ad=72.96p ps=429.1u pd=420.5u
XM1 X VG VSS VSS sg13_lv_nmos w=320u l=0.13u ng=160 m=1 as=61.4p ad=60.8p ps=385.4u pd=380.8u
.ends
