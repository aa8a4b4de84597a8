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
kerpa_pdn.sym -- gate clamps, fast charge, segment switches
----------------------------------------} -100 -250 0 0 0.15 0.15 {}
B 4 -100 -170 100 170 {}
T {@symname} -40 -190 0 0 0.3 0.3 {}
B 5 117.5 -152.5 122.5 -147.5 {name=VG dir=inout}
L 4 120 -150 100 -150 {}
T {VG} 95 -156 0 1 0.2 0.2 {}
B 5 117.5 -132.5 122.5 -127.5 {name=VB dir=inout}
L 4 120 -130 100 -130 {}
T {VB} 95 -136 0 1 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=VBF dir=inout}
L 4 120 -110 100 -110 {}
T {VBF} 95 -116 0 1 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=VCASR dir=inout}
L 4 120 -90 100 -90 {}
T {VCASR} 95 -96 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=VCASREF dir=inout}
L 4 120 -70 100 -70 {}
T {VCASREF} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=VCAS0 dir=inout}
L 4 120 -50 100 -50 {}
T {VCAS0} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VCAS1 dir=inout}
L 4 120 -30 100 -30 {}
T {VCAS1} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VCAS2 dir=inout}
L 4 120 -10 100 -10 {}
T {VCAS2} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=VCAS3 dir=inout}
L 4 120 10 100 10 {}
T {VCAS3} 95 4 0 1 0.2 0.2 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=EN dir=in}
L 4 -120 -150 -100 -150 {}
T {EN} -95 -156 0 0 0.2 0.2 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=FAST dir=in}
L 4 -120 -130 -100 -130 {}
T {FAST} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=SEG0 dir=in}
L 4 -120 -110 -100 -110 {}
T {SEG0} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=SEG1 dir=in}
L 4 -120 -90 -100 -90 {}
T {SEG1} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=SEG2 dir=in}
L 4 -120 -70 -100 -70 {}
T {SEG2} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=SEG3 dir=in}
L 4 -120 -50 -100 -50 {}
T {SEG3} -95 -56 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=VDD dir=inout}
L 4 120 30 100 30 {}
T {VDD} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=VPA dir=inout}
L 4 120 50 100 50 {}
T {VPA} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=VSS dir=inout}
L 4 120 70 100 70 {}
T {VSS} 95 64 0 1 0.2 0.2 {}
