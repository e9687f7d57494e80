v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 90 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=P dir=inout}
T {P} -55 4 0 0 0.15 0.15 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=N dir=inout}
T {N} 55 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=CT dir=inout}
T {CT} 55 44 0 1 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VSS dir=inout}
T {VSS} -55 64 0 0 0.15 0.15 {}
T {@symname} -40 95 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
