v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 -100 180 100 180 {}
L 4 -100 0 -100 180 {}
L 4 100 0 100 180 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VDD dir=inout}
L 4 -120 20 -100 20 {}
T {VDD} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VREF dir=inout}
L 4 -120 60 -100 60 {}
T {VREF} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VREFBUF dir=inout}
L 4 -120 80 -100 80 {}
T {VREFBUF} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=sense dir=inout}
L 4 -120 100 -100 100 {}
T {sense} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=bufen_level dir=inout}
L 4 -120 120 -100 120 {}
T {bufen_level} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=restart dir=inout}
L 4 -120 140 -100 140 {}
T {restart} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=pbias dir=inout}
L 4 -120 160 -100 160 {}
T {pbias} -95 154 0 0 0.2 0.2 {}
T {@symname} -100 -20 0 0 0.25 0.25 {}
T {@name} -100 185 0 0 0.25 0.25 {}
