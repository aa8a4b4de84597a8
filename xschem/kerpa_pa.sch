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
C {ipin.sym} 80 -620 0 0 {name=p_VCAS lab=VCAS}
C {iopin.sym} 80 -580 0 0 {name=p_RFOUT lab=RFOUT}
C {iopin.sym} 80 -540 0 0 {name=p_VSS lab=VSS}
T {Output stack} 400 -820 0 0 0.45 0.45 {}
L 4 400 -785 780 -785 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -700 0 0 {name=M2
l=0.45u
w=640u
ng=160
m=1
model=sg13_hv_nmos
spiceprefix=X
as=122.8p ad=121.6p ps=709.4u pd=700.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 460 -730 0 1 {name=l_M2_t lab=RFOUT}
C {lab_pin.sym} 460 -670 0 1 {name=l_M2_b lab=X}
C {lab_pin.sym} 420 -700 0 0 {name=l_M2_g lab=VCAS}
C {lab_pin.sym} 460 -700 2 0 {name=l_M2_k lab=VSS}
T {160 x 4u: knee at slow_hot, node X charge} 510 -710 0 0 0.25 0.25 {}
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
T {Gate feed and cascode bypass} 900 -820 0 0 0.45 0.45 {}
L 4 900 -785 1280 -785 {}
C {sg13g2_pr/rhigh.sym} 940 -700 0 0 {name=Rg
w=1.0e-6
l=1.35e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=2.1k}
C {lab_pin.sym} 940 -730 0 1 {name=l_Rg_t lab=VBF}
C {lab_pin.sym} 940 -670 0 1 {name=l_Rg_b lab=VG}
T {2.1 kohm: 15x gate reactance} 1010 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 940 -540 0 0 {name=Ccas
model=cap_cmim
w=27.33e-6
l=27.33e-6
m=9
spiceprefix=X}
C {lab_pin.sym} 940 -570 0 1 {name=l_Ccas_t lab=VCAS}
C {lab_pin.sym} 940 -510 0 1 {name=l_Ccas_b lab=VSS}
T {10 pF: RF ground for the cascode gate} 1010 -550 0 0 0.25 0.25 {}
