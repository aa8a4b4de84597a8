v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------
kerpa_pdn.sym -- gate clamps, fast-charge gate and VCAS release
----------------------------------------} -100 -170 0 0 0.15 0.15 {}
B 4 -100 -90 100 90 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
B 5 117.5 -72.5 122.5 -67.5 {name=VG dir=inout}
L 4 120 -70 100 -70 {}
T {VG} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=VB dir=inout}
L 4 120 -50 100 -50 {}
T {VB} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VBF dir=inout}
L 4 120 -30 100 -30 {}
T {VBF} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VCASR dir=inout}
L 4 120 -10 100 -10 {}
T {VCASR} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=VCAS dir=inout}
L 4 120 10 100 10 {}
T {VCAS} 95 4 0 1 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=EN dir=in}
L 4 -120 -70 -100 -70 {}
T {EN} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=FAST dir=in}
L 4 -120 -50 -100 -50 {}
T {FAST} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=REL dir=in}
L 4 -120 -30 -100 -30 {}
T {REL} -95 -36 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=VDD dir=inout}
L 4 120 30 100 30 {}
T {VDD} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=VPA dir=inout}
L 4 120 50 100 50 {}
T {VPA} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=VSS dir=inout}
L 4 120 70 100 70 {}
T {VSS} 95 64 0 1 0.2 0.2 {}
