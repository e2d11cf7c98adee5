v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 280 {}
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
B 5 -122.5 77.5 -117.5 82.5 {name=gate_large dir=inout}
L 4 -120 80 -100 80 {}
T {gate_large} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=sense_small_drain dir=inout}
L 4 -120 100 -100 100 {}
T {sense_small_drain} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=sense_large_drain dir=inout}
L 4 -120 120 -100 120 {}
T {sense_large_drain} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=sense dir=inout}
L 4 -120 140 -100 140 {}
T {sense} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=threshold dir=inout}
L 4 -120 160 -100 160 {}
T {threshold} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=bias_shift dir=inout}
L 4 -120 180 -100 180 {}
T {bias_shift} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=bias_compare dir=inout}
L 4 -120 200 -100 200 {}
T {bias_compare} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=enable_vin dir=inout}
L 4 -120 220 -100 220 {}
T {enable_vin} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=enable_vin_n dir=inout}
L 4 -120 240 -100 240 {}
T {enable_vin_n} -95 234 0 0 0.2 0.2 {}
