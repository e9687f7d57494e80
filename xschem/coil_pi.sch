v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=N}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=CT}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {devices/ind.sym} 0 -200 0 0 {name=L1 m=1 value=0.5n}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l5 lab=P}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l6 lab=TURN_P}
T {half coil, 1 nH from P to N} 45 -220 0 0 0.15 0.15 {}
C {devices/res.sym} 0 -100 0 0 {name=R1 m=1 value=1.2565}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l7 lab=TURN_P}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l8 lab=CT}
T {series loss, Q 10 at 4 GHz} 45 -120 0 0 0.15 0.15 {}
C {devices/res.sym} 200 -100 0 0 {name=R2 m=1 value=1.2565}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l9 lab=CT}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l10 lab=TURN_N}
T {series loss, Q 10 at 4 GHz} 245 -120 0 0 0.15 0.15 {}
C {devices/ind.sym} 200 -200 0 0 {name=L2 m=1 value=0.5n}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l11 lab=N}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l12 lab=TURN_N}
T {half coil} 245 -220 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 -200 0 0 {name=C1 m=1 value=50f}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l13 lab=P}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l14 lab=VSS}
T {winding to substrate, estimate} 445 -220 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 -200 0 0 {name=C2 m=1 value=50f}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l15 lab=N}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l16 lab=VSS}
T {winding to substrate, estimate} 645 -220 0 0 0.15 0.15 {}
T {Ideal L, R and C, because the PDK has no inductor model} -400 -400 0 0 0.25 0.25 {}
