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
kerpa_bias.sym -- replica bias, bias filter and VCAS regulator
----------------------------------------} -100 -160 0 0 0.15 0.15 {}
B 4 -100 -80 100 80 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IREF dir=in}
L 4 -120 -60 -100 -60 {}
T {IREF} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=IBD dir=inout}
L 4 120 -60 100 -60 {}
T {IBD} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VB dir=out}
L 4 120 -40 100 -40 {}
T {VB} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VBF dir=out}
L 4 120 -20 100 -20 {}
T {VBF} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCASR dir=out}
L 4 120 0 100 0 {}
T {VCASR} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCASFB dir=in}
L 4 -120 0 -100 0 {}
T {VCASFB} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VCASREF dir=inout}
L 4 -120 20 -100 20 {}
T {VCASREF} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=EN dir=in}
L 4 -120 -40 -100 -40 {}
T {EN} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=FAST dir=in}
L 4 -120 -20 -100 -20 {}
T {FAST} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
L 4 120 20 100 20 {}
T {VDD} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VPA dir=inout}
L 4 120 40 100 40 {}
T {VPA} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
L 4 120 60 100 60 {}
T {VSS} 95 54 0 1 0.2 0.2 {}
