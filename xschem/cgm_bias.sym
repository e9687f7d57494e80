v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 210 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=PD dir=in}
B 5 77.5 7.5 82.5 12.5 {name=NBIAS dir=out}
B 5 77.5 27.5 82.5 32.5 {name=PBIAS dir=out}
B 5 77.5 47.5 82.5 52.5 {name=ICP_REF dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=ITAIL_REF dir=inout}
B 5 77.5 87.5 82.5 92.5 {name=VMID dir=out}
B 5 77.5 107.5 82.5 112.5 {name=VLO dir=out}
B 5 77.5 127.5 82.5 132.5 {name=VHI dir=out}
B 5 77.5 147.5 82.5 152.5 {name=NFLAT dir=out}
B 5 77.5 167.5 82.5 172.5 {name=PFLAT dir=out}
B 5 77.5 187.5 82.5 192.5 {name=VCK dir=out}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
T {PD} -55 44 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
T {NBIAS} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {PBIAS} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
T {ICP_REF} 55 44 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
T {ITAIL_REF} 55 64 0 1 0.2 0.2 {}
L 4 60 90 80 90 {}
T {VMID} 55 84 0 1 0.2 0.2 {}
L 4 60 110 80 110 {}
T {VLO} 55 104 0 1 0.2 0.2 {}
L 4 60 130 80 130 {}
T {VHI} 55 124 0 1 0.2 0.2 {}
L 4 60 150 80 150 {}
T {NFLAT} 55 144 0 1 0.2 0.2 {}
L 4 60 170 80 170 {}
T {PFLAT} 55 164 0 1 0.2 0.2 {}
L 4 60 190 80 190 {}
T {VCK} 55 184 0 1 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 215 0 0 0.2 0.2 {}
