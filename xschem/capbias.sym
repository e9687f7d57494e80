v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=REF dir=in}
B 5 77.5 7.5 82.5 12.5 {name=NCAP dir=out}
B 5 77.5 27.5 82.5 32.5 {name=PCAP dir=out}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
T {REF} -55 44 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
T {NCAP} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {PCAP} 55 24 0 1 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 75 0 0 0.2 0.2 {}
