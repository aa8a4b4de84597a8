v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
kerpa_pa.sch -- cascode output stage with gate feed
---------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {W: 160 fingers, triode at peak, slow_cold} 460 190 0 0 0.2 0.2 {}
T {W: 96 fingers, peak at VCAS 1.42, slow_hot} 460 50 0 0 0.2 0.2 {}
T {Rg: 2.1 k, 15x gate reactance, fast settling} 90 110 0 0 0.2 0.2 {}
T {50 fF: drain bus and route to pad} 700 -110 0 0 0.2 0.2 {}
T {30 fF: gate bus across M1} 150 280 0 0 0.2 0.2 {}
T {30 fF: stack link M2 to M1} 560 120 0 0 0.2 0.2 {}
T {10 pF: RF ground for the cascode gate} 250 -30 0 0 0.2 0.2 {}
C {iopin.sym} 40 -160 0 0 {name=p1 lab=VG}
C {ipin.sym} 40 -120 0 0 {name=p2 lab=VBF}
C {ipin.sym} 40 -80 0 0 {name=p3 lab=VCAS}
C {iopin.sym} 40 -40 0 0 {name=p4 lab=RFOUT}
C {iopin.sym} 40 0 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=M2
l=0.45u
w=384u
ng=96
m=1
model=sg13_hv_nmos
spiceprefix=X
as=74.16p
ad=72.96p
ps=429.1u
pd=420.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M1
l=0.13u
w=320u
ng=160
m=1
model=sg13_lv_nmos
spiceprefix=X
as=61.4p
ad=60.8p
ps=385.4u
pd=380.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=Rg
w=1.0e-6
l=1.35e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=2.1k
}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=RFOUT}
C {lab_pin.sym} 380 60 0 0 {name=l2 lab=VCAS}
C {lab_pin.sym} 420 90 0 1 {name=l3 lab=X}
C {lab_pin.sym} 420 60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=X}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 200 170 0 0 {name=l9 lab=VBF}
C {lab_pin.sym} 200 230 0 0 {name=l10 lab=VG}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Ccas
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l17 lab=VCAS}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=VSS}
