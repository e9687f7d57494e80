v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CKP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=CKN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=NBIAS dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=IP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=IN dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=QP dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=QN dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=VCK dir=in}
B 4 -80 -80 80 80 {fill=false}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {CKP} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {CKN} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {NBIAS} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {VCK} -75 34 0 0 0.15 0.15 {}
L 4 100 -60 80 -60 {}
T {IP} 75 -66 0 1 0.15 0.15 {}
L 4 100 -40 80 -40 {}
T {IN} 75 -46 0 1 0.15 0.15 {}
L 4 100 -20 80 -20 {}
T {QP} 75 -26 0 1 0.15 0.15 {}
L 4 100 0 80 0 {}
T {QN} 75 -6 0 1 0.15 0.15 {}
T {@symname} -75 -100 0 0 0.2 0.2 {}
T {@name} -75 85 0 0 0.2 0.2 {}
