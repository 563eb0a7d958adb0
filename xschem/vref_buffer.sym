v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -50 140 -50 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VREF dir=in}
B 5 137.5 -52.5 142.5 -47.5 {name=VREFBUF dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=sense dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=bufen_level dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=restart dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=pbias dir=in}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 83 0 0 0.2 0.2 {hcenter=true}
T {VREF} -115 -67 0 0 0.2 0.2 {}
T {sense} -115 -47 0 0 0.2 0.2 {}
T {VREFBUF} 115 -57 0 1 0.2 0.2 {}
T {bufen_level} -115 13 0 0 0.2 0.2 {}
T {restart} -115 33 0 0 0.2 0.2 {}
T {pbias} -115 53 0 0 0.2 0.2 {}
T {@symname} -120 -128 0 0 0.25 0.25 {}
T {@name} -120 105 0 0 0.25 0.25 {}
