v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------
* kerpa_driver.sym -- driver symbol, interface port order
* ---------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=RFIN dir=in pinnumber=1}
L 7 -140 -40 -120 -40 {}
T {RFIN} -115 -46 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=VG dir=out pinnumber=2}
L 7 120 -40 140 -40 {}
T {VG} 115 -46 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IBD dir=inout pinnumber=3}
L 7 -140 0 -120 0 {}
T {IBD} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=EN dir=in pinnumber=4}
L 7 -140 40 -120 40 {}
T {EN} -115 34 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout pinnumber=5}
L 7 0 -100 0 -80 {}
T {VDD} -10 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout pinnumber=6}
L 7 0 100 0 80 {}
T {VSS} -10 60 0 0 0.2 0.2 {}
T {kerpa_driver} -50 -20 0 0 0.3 0.3 {}
T {@name} -50 10 0 0 0.2 0.2 {}
