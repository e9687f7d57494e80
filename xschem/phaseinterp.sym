v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 240 -80 240 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CLKIN dir=in}
L 4 -100 40 -80 40 {}
T {CLKIN} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=S4 dir=in}
L 4 -100 60 -80 60 {}
T {S4} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=S3 dir=in}
L 4 -100 80 -80 80 {}
T {S3} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=S2 dir=in}
L 4 -100 100 -80 100 {}
T {S2} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=S1 dir=in}
L 4 -100 120 -80 120 {}
T {S1} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=S0 dir=in}
L 4 -100 140 -80 140 {}
T {S0} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=LOAD dir=in}
L 4 -100 160 -80 160 {}
T {LOAD} -75 154 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=CLKOUT dir=out}
L 4 80 0 100 0 {}
T {CLKOUT} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=NFLAT dir=in}
L 4 -100 180 -80 180 {}
T {NFLAT} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=PFLAT dir=in}
L 4 -100 200 -80 200 {}
T {PFLAT} -75 194 0 0 0.15 0.15 {}
T {@symname} -40 -45 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
