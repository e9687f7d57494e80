v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 250 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VCTRL dir=in}
T {VCTRL} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=B4 dir=in}
T {B4} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=B3 dir=in}
T {B3} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=B2 dir=in}
T {B2} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=B1 dir=in}
T {B1} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=B0 dir=in}
T {B0} -55 144 0 0 0.15 0.15 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=ITAIL_REF dir=inout}
T {ITAIL_REF} -55 164 0 0 0.15 0.15 {}
L 4 80 190 60 190 {}
B 5 77.5 187.5 82.5 192.5 {name=OUTP dir=inout}
T {OUTP} 55 184 0 1 0.15 0.15 {}
L 4 80 210 60 210 {}
B 5 77.5 207.5 82.5 212.5 {name=OUTN dir=inout}
T {OUTN} 55 204 0 1 0.15 0.15 {}
L 4 80 230 60 230 {}
B 5 77.5 227.5 82.5 232.5 {name=CT dir=inout}
T {CT} 55 224 0 1 0.15 0.15 {}
T {@symname} -40 255 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
