v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
kerpa_pa.sch -- cascode output stage with gate feed
---------------------------------------------------------------} 40 -960 0 0 0.35 0.35 {}
C {iopin.sym} 80 -700 0 0 {name=p_VG lab=VG}
C {ipin.sym} 80 -660 0 0 {name=p_VBF lab=VBF}
C {ipin.sym} 80 -620 0 0 {name=p_VCAS0 lab=VCAS0}
C {ipin.sym} 80 -600 0 0 {name=p_VCAS1 lab=VCAS1}
C {ipin.sym} 80 -580 0 0 {name=p_VCAS2 lab=VCAS2}
C {ipin.sym} 80 -560 0 0 {name=p_VCAS3 lab=VCAS3}
C {iopin.sym} 80 -540 0 0 {name=p_RFOUT lab=RFOUT}
C {iopin.sym} 80 -520 0 0 {name=p_VSS lab=VSS}
T {Output stack} 400 -820 0 0 0.45 0.45 {}
L 4 400 -785 1340 -785 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -700 0 0 {name=M2S0
l=0.45u
w=104u
ng=26
m=1
model=sg13_hv_nmos
spiceprefix=X
as=20.96p ad=19.76p ps=122.5u pd=113.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 460 -730 0 1 {name=l_M2S0_t lab=RFOUT}
C {lab_pin.sym} 460 -670 0 1 {name=l_M2S0_b lab=X}
C {lab_pin.sym} 420 -700 0 0 {name=l_M2S0_g lab=VCAS0}
C {lab_pin.sym} 460 -700 2 0 {name=l_M2S0_k lab=VSS}
T {26 x 4u: on at every code, step of code 0} 400 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -700 0 0 {name=M2S1
l=0.45u
w=40u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
as=8.8p ad=7.6p ps=52.4u pd=43.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 720 -730 0 1 {name=l_M2S1_t lab=RFOUT}
C {lab_pin.sym} 720 -670 0 1 {name=l_M2S1_b lab=X}
C {lab_pin.sym} 680 -700 0 0 {name=l_M2S1_g lab=VCAS1}
C {lab_pin.sym} 720 -700 2 0 {name=l_M2S1_k lab=VSS}
T {10 x 4u: joins at code 1} 660 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -700 0 0 {name=M2S2
l=0.45u
w=80u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
as=16.4p ad=15.2p ps=96.2u pd=87.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 980 -730 0 1 {name=l_M2S2_t lab=RFOUT}
C {lab_pin.sym} 980 -670 0 1 {name=l_M2S2_b lab=X}
C {lab_pin.sym} 940 -700 0 0 {name=l_M2S2_g lab=VCAS2}
C {lab_pin.sym} 980 -700 2 0 {name=l_M2S2_k lab=VSS}
T {20 x 4u: joins at code 2} 920 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -700 0 0 {name=M2S3
l=0.45u
w=416u
ng=104
m=1
model=sg13_hv_nmos
spiceprefix=X
as=80.24p ad=79.04p ps=464.1u pd=455.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1240 -730 0 1 {name=l_M2S3_t lab=RFOUT}
C {lab_pin.sym} 1240 -670 0 1 {name=l_M2S3_b lab=X}
C {lab_pin.sym} 1200 -700 0 0 {name=l_M2S3_g lab=VCAS3}
C {lab_pin.sym} 1240 -700 2 0 {name=l_M2S3_k lab=VSS}
T {104 x 4u: joins at code 3, 160 in all} 1180 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -540 0 0 {name=M1
l=0.13u
w=440u
ng=220
m=1
model=sg13_lv_nmos
spiceprefix=X
as=84.2p ad=83.6p ps=528.2u pd=523.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 460 -570 0 1 {name=l_M1_t lab=X}
C {lab_pin.sym} 460 -510 0 1 {name=l_M1_b lab=VSS}
C {lab_pin.sym} 420 -540 0 0 {name=l_M1_g lab=VG}
C {lab_pin.sym} 460 -540 2 0 {name=l_M1_k lab=VSS}
T {220 x 2u: gate load the driver swings at 1.08 V} 510 -550 0 0 0.25 0.25 {}
T {Gate feed and cascode bypass} 1500 -820 0 0 0.45 0.45 {}
L 4 1500 -785 2400 -785 {}
C {sg13g2_pr/rhigh.sym} 1540 -700 0 0 {name=Rg
w=1.0e-6
l=1.35e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=2.1k}
C {lab_pin.sym} 1540 -730 0 1 {name=l_Rg_t lab=VBF}
C {lab_pin.sym} 1540 -670 0 1 {name=l_Rg_b lab=VG}
T {2.1 kohm: 15x gate reactance} 1610 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1540 -540 0 0 {name=Ccas0
model=cap_cmim
w=33.05e-6
l=33.05e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1540 -570 0 1 {name=l_Ccas0_t lab=VCAS0}
C {lab_pin.sym} 1540 -510 0 1 {name=l_Ccas0_b lab=VSS}
T {1092 um2: 26/160 of the 10 pF} 1500 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1780 -540 0 0 {name=Ccas1
model=cap_cmim
w=20.5e-6
l=20.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1780 -570 0 1 {name=l_Ccas1_t lab=VCAS1}
C {lab_pin.sym} 1780 -510 0 1 {name=l_Ccas1_b lab=VSS}
T {420 um2: 10/160} 1740 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 -540 0 0 {name=Ccas2
model=cap_cmim
w=29e-6
l=29e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 1 {name=l_Ccas2_t lab=VCAS2}
C {lab_pin.sym} 2020 -510 0 1 {name=l_Ccas2_b lab=VSS}
T {841 um2: 20/160} 1980 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2260 -540 0 0 {name=Ccas3
model=cap_cmim
w=26.99e-6
l=26.99e-6
m=6
spiceprefix=X}
C {lab_pin.sym} 2260 -570 0 1 {name=l_Ccas3_t lab=VCAS3}
C {lab_pin.sym} 2260 -510 0 1 {name=l_Ccas3_b lab=VSS}
T {4371 um2: 104/160} 2220 -480 0 0 0.2 0.2 {}
T {Each segment's share of the 10 pF RF ground in proportion to its width, so every segment gate has the same release time constant} 1500 -440 0 0 0.25 0.25 {}
