v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 300 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CKP dir=in}
L 4 -120 40 -100 40 {}
T {CKP} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=CKN dir=in}
L 4 -120 60 -100 60 {}
T {CKN} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=NBIAS dir=in}
L 4 -120 80 -100 80 {}
T {NBIAS} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VCK dir=in}
L 4 -120 100 -100 100 {}
T {VCK} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=NFLAT dir=in}
L 4 -120 120 -100 120 {}
T {NFLAT} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=PFLAT dir=in}
L 4 -120 140 -100 140 {}
T {PFLAT} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=QS4 dir=in}
L 4 -120 160 -100 160 {}
T {QS4} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=QS3 dir=in}
L 4 -120 180 -100 180 {}
T {QS3} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=QS2 dir=in}
L 4 -120 200 -100 200 {}
T {QS2} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=QS1 dir=in}
L 4 -120 220 -100 220 {}
T {QS1} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=QS0 dir=in}
L 4 -120 240 -100 240 {}
T {QS0} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=QLOAD dir=in}
L 4 -120 260 -100 260 {}
T {QLOAD} -95 254 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=CLK_I dir=out}
L 4 120 0 100 0 {}
T {CLK_I} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=CLK_Q dir=out}
L 4 120 20 100 20 {}
T {CLK_Q} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=CLK2G_FB dir=out}
L 4 120 40 100 40 {}
T {CLK2G_FB} 95 34 0 1 0.15 0.15 {}
T {@symname} -60 305 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
