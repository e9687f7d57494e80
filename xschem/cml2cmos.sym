v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INP dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=INN dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=NBIAS dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=OUT dir=out}
B 4 -80 -70 80 70 {fill=false}
L 4 -100 -50 -80 -50 {}
T {VDD} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {INP} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {INN} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {NBIAS} -75 24 0 0 0.15 0.15 {}
L 4 100 -50 80 -50 {}
T {OUT} 75 -56 0 1 0.15 0.15 {}
T {@symname} -75 -90 0 0 0.2 0.2 {}
T {@name} -75 75 0 0 0.2 0.2 {}
