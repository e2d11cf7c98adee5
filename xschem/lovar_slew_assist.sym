v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 120 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=inout}
L 4 -120 0 -100 0 {}
T {VIN} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VOUT dir=inout}
L 4 -120 40 -100 40 {}
T {VOUT} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=gate_small dir=inout}
L 4 -120 60 -100 60 {}
T {gate_small} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=boost dir=inout}
L 4 -120 80 -100 80 {}
T {boost} -95 74 0 0 0.2 0.2 {}
