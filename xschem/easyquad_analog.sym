v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 400 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=REF dir=in}
L 4 -120 40 -100 40 {}
T {REF} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PD dir=in}
L 4 -120 60 -100 60 {}
T {PD} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=EN dir=in}
L 4 -120 80 -100 80 {}
T {EN} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=PRESET dir=in}
L 4 -120 100 -100 100 {}
T {PRESET} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=B4 dir=in}
L 4 -120 120 -100 120 {}
T {B4} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=B3 dir=in}
L 4 -120 140 -100 140 {}
T {B3} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=B2 dir=in}
L 4 -120 160 -100 160 {}
T {B2} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=B1 dir=in}
L 4 -120 180 -100 180 {}
T {B1} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=B0 dir=in}
L 4 -120 200 -100 200 {}
T {B0} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=QS4 dir=in}
L 4 -120 220 -100 220 {}
T {QS4} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=QS3 dir=in}
L 4 -120 240 -100 240 {}
T {QS3} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=QS2 dir=in}
L 4 -120 260 -100 260 {}
T {QS2} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=QS1 dir=in}
L 4 -120 280 -100 280 {}
T {QS1} -95 274 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=QS0 dir=in}
L 4 -120 300 -100 300 {}
T {QS0} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=QLOAD dir=in}
L 4 -120 320 -100 320 {}
T {QLOAD} -95 314 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=STROBE_Q dir=in}
L 4 -120 340 -100 340 {}
T {STROBE_Q} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=STROBE_W dir=in}
L 4 -120 360 -100 360 {}
T {STROBE_W} -95 354 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=CLK_I dir=out}
L 4 120 0 100 0 {}
T {CLK_I} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=CLK_Q dir=out}
L 4 120 20 100 20 {}
T {CLK_Q} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=CLK_SYS dir=out}
L 4 120 40 100 40 {}
T {CLK_SYS} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=FB dir=out}
L 4 120 60 100 60 {}
T {FB} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=Q_SIGN dir=out}
L 4 120 80 100 80 {}
T {Q_SIGN} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=V_HI dir=out}
L 4 120 100 100 100 {}
T {V_HI} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=V_LO dir=out}
L 4 120 120 100 120 {}
T {V_LO} 95 114 0 1 0.15 0.15 {}
T {@symname} -60 405 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
