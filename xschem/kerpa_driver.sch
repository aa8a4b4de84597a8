v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
kerpa_driver.sch -- resistive-feedback inverter driver
---------------------------------------------------------------} 40 -960 0 0 0.35 0.35 {}
C {ipin.sym} 80 -700 0 0 {name=p_RFIN lab=RFIN}
C {opin.sym} 80 -660 0 0 {name=p_VG lab=VG}
C {iopin.sym} 80 -620 0 0 {name=p_IBD lab=IBD}
C {ipin.sym} 80 -580 0 0 {name=p_EN lab=EN}
C {iopin.sym} 80 -540 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 80 -500 0 0 {name=p_VSS lab=VSS}
T {Current mirror} 400 -820 0 0 0.45 0.45 {}
L 4 400 -785 780 -785 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -700 0 0 {name=MD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 460 -730 0 1 {name=l_MD_t lab=VDD}
C {lab_pin.sym} 460 -670 0 1 {name=l_MD_b lab=IBD}
C {lab_pin.sym} 420 -700 0 0 {name=l_MD_g lab=IBD}
C {lab_pin.sym} 460 -700 2 0 {name=l_MD_k lab=VDD}
T {Unit finger diode at 20 uA} 510 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 440 -540 0 0 {name=RBP
w=0.5e-6
l=10e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 440 -570 0 1 {name=l_RBP_t lab=pg}
C {lab_pin.sym} 440 -510 0 1 {name=l_RBP_b lab=IBD}
T {30 kohm: keeps RF off the diode} 510 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 440 -380 0 0 {name=CP
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 440 -410 0 1 {name=l_CP_t lab=in}
C {lab_pin.sym} 440 -350 0 1 {name=l_CP_b lab=pg}
T {2.4 pF: input swing onto MP gate} 510 -390 0 0 0.25 0.25 {}
T {Inverter} 900 -820 0 0 0.45 0.45 {}
L 4 900 -785 1280 -785 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -700 0 0 {name=MP
l=0.13u
w=280u
ng=140
m=1
model=sg13_lv_pmos
spiceprefix=X
as=53.8p ad=53.2p ps=337.8u pd=333.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 960 -730 0 1 {name=l_MP_t lab=VDD}
C {lab_pin.sym} 960 -670 0 1 {name=l_MP_b lab=out}
C {lab_pin.sym} 920 -700 0 0 {name=l_MP_g lab=pg}
C {lab_pin.sym} 960 -700 2 0 {name=l_MP_k lab=VDD}
T {140 x MD: 2.8 mA at rest} 1010 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -540 0 0 {name=MN
l=0.13u
w=92u
ng=46
m=1
model=sg13_lv_nmos
spiceprefix=X
as=18.08p ad=17.48p ps=114.1u pd=109.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 960 -570 0 1 {name=l_MN_t lab=out}
C {lab_pin.sym} 960 -510 0 1 {name=l_MN_b lab=VSS}
C {lab_pin.sym} 920 -540 0 0 {name=l_MN_g lab=in}
C {lab_pin.sym} 960 -540 2 0 {name=l_MN_k lab=VSS}
T {W: sinks 2.8 mA near mid-rail} 1010 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 940 -380 0 0 {name=RFB
w=4e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 940 -410 0 1 {name=l_RFB_t lab=out}
C {lab_pin.sym} 940 -350 0 1 {name=l_RFB_b lab=in}
T {280 ohm: peaking under 1.5 dB} 1010 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 940 -240 0 0 {name=CIN
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 940 -270 0 1 {name=l_CIN_t lab=RFIN}
C {lab_pin.sym} 940 -210 0 1 {name=l_CIN_b lab=in}
T {0.5 pF: input swing against peaking} 1010 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 940 -100 0 0 {name=CC
model=cap_cmim
w=23.33e-6
l=23.33e-6
m=9
spiceprefix=X}
C {lab_pin.sym} 940 -130 0 1 {name=l_CC_t lab=out}
C {lab_pin.sym} 940 -70 0 1 {name=l_CC_b lab=VG}
T {7.4 pF: most of the swing reaches VG} 1010 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 940 40 0 0 {name=CDEC
model=cap_cmim
w=29e-6
l=29e-6
m=4
spiceprefix=X}
C {lab_pin.sym} 940 10 0 1 {name=l_CDEC_t lab=VDD}
C {lab_pin.sym} 940 70 0 1 {name=l_CDEC_b lab=VSS}
T {5.1 pF: local charge for the edges} 1010 30 0 0 0.25 0.25 {}
T {Enable} 1400 -820 0 0 0.45 0.45 {}
L 4 1400 -785 1780 -785 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -700 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1460 -730 0 1 {name=l_MOFF_t lab=VDD}
C {lab_pin.sym} 1460 -670 0 1 {name=l_MOFF_b lab=IBD}
C {lab_pin.sym} 1420 -700 0 0 {name=l_MOFF_g lab=EN}
C {lab_pin.sym} 1460 -700 2 0 {name=l_MOFF_k lab=VDD}
T {Mirror gate to VDD when off} 1510 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -540 0 0 {name=MENP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1460 -570 0 1 {name=l_MENP_t lab=VDD}
C {lab_pin.sym} 1460 -510 0 1 {name=l_MENP_b lab=enb}
C {lab_pin.sym} 1420 -540 0 0 {name=l_MENP_g lab=EN}
C {lab_pin.sym} 1460 -540 2 0 {name=l_MENP_k lab=VDD}
T {EN complement, minimum size} 1510 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -380 0 0 {name=MENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1460 -410 0 1 {name=l_MENN_t lab=enb}
C {lab_pin.sym} 1460 -350 0 1 {name=l_MENN_b lab=VSS}
C {lab_pin.sym} 1420 -380 0 0 {name=l_MENN_g lab=EN}
C {lab_pin.sym} 1460 -380 2 0 {name=l_MENN_k lab=VSS}
T {EN complement, minimum size} 1510 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -220 0 0 {name=MCLAMP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1460 -250 0 1 {name=l_MCLAMP_t lab=out}
C {lab_pin.sym} 1460 -190 0 1 {name=l_MCLAMP_b lab=VSS}
C {lab_pin.sym} 1420 -220 0 0 {name=l_MCLAMP_g lab=enb}
C {lab_pin.sym} 1460 -220 2 0 {name=l_MCLAMP_k lab=VSS}
T {Holds out at VSS when off} 1510 -230 0 0 0.25 0.25 {}
