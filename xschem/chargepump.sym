v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -140 60 -140 60 140 -60 140 -60 -140 {}
L 4 -80 -100 -60 -100 {}
T {UP} -55 -106 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
T {UPB} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {DN} -55 -26 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {DNB} -55 14 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {ICP_REF} -55 54 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
T {EN} -55 94 0 0 0.15 0.15 {}
L 4 80 -50 60 -50 {}
T {VCTRL} 55 -56 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
T {VBUF} 55 34 0 1 0.15 0.15 {}
L 4 0 -160 0 -140 {}
T {VDD} -10 -136 0 0 0.15 0.15 {}
L 4 0 160 0 140 {}
T {VSS} -10 126 0 0 0.15 0.15 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=UP dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=UPB dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=DNB dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=ICP_REF dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=EN dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=VCTRL dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VBUF dir=out}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} -50 -180 0 0 0.2 0.2 {}
