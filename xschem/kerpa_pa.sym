v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -60 100 60 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VG dir=inout}
L 4 -120 -40 -100 -40 {}
T {VG} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBF dir=in}
L 4 -120 -20 -100 -20 {}
T {VBF} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCAS0 dir=in}
L 4 -120 0 -100 0 {}
T {VCAS0} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VCAS1 dir=in}
L 4 -120 20 -100 20 {}
T {VCAS1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VCAS2 dir=in}
L 4 -120 40 -100 40 {}
T {VCAS2} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VCAS3 dir=in}
L 4 -120 60 -100 60 {}
T {VCAS3} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=RFOUT dir=inout}
L 4 120 -40 100 -40 {}
T {RFOUT} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 4 120 40 100 40 {}
T {VSS} 95 34 0 1 0.2 0.2 {}
