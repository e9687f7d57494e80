v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
L 4 -80 -40 -60 -40 {}
T {REF} -55 -46 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {FB} -55 24 0 0 0.15 0.15 {}
L 4 80 -60 60 -60 {}
T {UP} 55 -66 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
T {UPB} 55 -26 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
T {DN} 55 14 0 1 0.15 0.15 {}
L 4 80 60 60 60 {}
T {DNB} 55 54 0 1 0.15 0.15 {}
L 4 0 -120 0 -100 {}
T {VDD} -10 -96 0 0 0.15 0.15 {}
L 4 0 120 0 100 {}
T {VSS} -10 86 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=REF dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=FB dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=UP dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=UPB dir=out}
B 5 77.5 17.5 82.5 22.5 {name=DN dir=out}
B 5 77.5 57.5 82.5 62.5 {name=DNB dir=out}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} -50 -140 0 0 0.2 0.2 {}
