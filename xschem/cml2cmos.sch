v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 -460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -900 -420 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -900 -380 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -900 -340 0 0 {name=p5 lab=NBIAS}
C {devices/opin.sym} -900 -300 0 0 {name=p6 lab=OUT}
T {INPUT COUPLING} -900 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -860 -80 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N -860 -110 -860 -130 {lab=INP}
C {devices/lab_pin.sym} -860 -130 0 0 {name=l1 sig_type=std_logic lab=INP}
N -860 -50 -860 -30 {lab=gp}
C {devices/lab_pin.sym} -860 -30 0 0 {name=l2 sig_type=std_logic lab=gp}
T {200 fF, 15x pair gate load} -920 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -660 -80 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N -660 -110 -660 -130 {lab=INN}
C {devices/lab_pin.sym} -660 -130 0 0 {name=l3 sig_type=std_logic lab=INN}
N -660 -50 -660 -30 {lab=gn}
C {devices/lab_pin.sym} -660 -30 0 0 {name=l4 sig_type=std_logic lab=gn}
T {matches C1} -720 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -860 140 0 0 {name=R1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
N -860 110 -860 90 {lab=vb}
C {devices/lab_pin.sym} -860 90 0 0 {name=l5 sig_type=std_logic lab=vb}
N -860 170 -860 190 {lab=gp}
C {devices/lab_pin.sym} -860 190 0 0 {name=l6 sig_type=std_logic lab=gp}
N -880 140 -900 140 {lab=VSS}
C {devices/lab_pin.sym} -900 140 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {20 k, corner near 40 MHz} -920 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -660 140 0 0 {name=R2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
N -660 110 -660 90 {lab=vb}
C {devices/lab_pin.sym} -660 90 0 0 {name=l8 sig_type=std_logic lab=vb}
N -660 170 -660 190 {lab=gn}
C {devices/lab_pin.sym} -660 190 0 0 {name=l9 sig_type=std_logic lab=gn}
N -680 140 -700 140 {lab=VSS}
C {devices/lab_pin.sym} -700 140 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {matches R1} -720 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -460 -80 0 0 {name=R3 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
N -460 -110 -460 -130 {lab=VDD}
C {devices/lab_pin.sym} -460 -130 0 0 {name=l11 sig_type=std_logic lab=VDD}
N -460 -50 -460 -30 {lab=vb}
C {devices/lab_pin.sym} -460 -30 0 0 {name=l12 sig_type=std_logic lab=vb}
N -480 -80 -500 -80 {lab=VSS}
C {devices/lab_pin.sym} -500 -80 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {divider near 1.2 V} -520 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -460 140 0 0 {name=R4 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
N -460 110 -460 90 {lab=vb}
C {devices/lab_pin.sym} -460 90 0 0 {name=l14 sig_type=std_logic lab=vb}
N -460 170 -460 190 {lab=VSS}
C {devices/lab_pin.sym} -460 190 0 0 {name=l15 sig_type=std_logic lab=VSS}
N -480 140 -500 140 {lab=VSS}
C {devices/lab_pin.sym} -500 140 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {20 uA} -520 200 0 0 0.25 0.25 {}
T {TRUE AND COMPLEMENT PAIRS} -40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Ma3 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -430 20 -450 {lab=VDD}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l17 sig_type=std_logic lab=VDD}
N -20 -400 -40 -400 {lab=mirror}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l18 sig_type=std_logic lab=mirror}
N 20 -370 20 -350 {lab=mirror}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l19 sig_type=std_logic lab=mirror}
N 20 -400 40 -400 {lab=VDD}
C {devices/lab_pin.sym} 40 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {mirror, 0.1 mA per side} -60 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -400 0 0 {name=Ma4 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 -430 280 -450 {lab=VDD}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 240 -400 220 -400 {lab=mirror}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l22 sig_type=std_logic lab=mirror}
N 280 -370 280 -350 {lab=stage}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l23 sig_type=std_logic lab=stage}
N 280 -400 300 -400 {lab=VDD}
C {devices/lab_pin.sym} 300 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {unity mirror} 200 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=Ma1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -190 20 -210 {lab=mirror}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l25 sig_type=std_logic lab=mirror}
N -20 -160 -40 -160 {lab=gp}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l26 sig_type=std_logic lab=gp}
N 20 -130 20 -110 {lab=common}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l27 sig_type=std_logic lab=common}
N 20 -160 40 -160 {lab=VSS}
C {devices/lab_pin.sym} 40 -160 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {switches fully on 0.3 V input} -60 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -160 0 0 {name=Ma2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 -190 280 -210 {lab=stage}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l29 sig_type=std_logic lab=stage}
N 240 -160 220 -160 {lab=gn}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l30 sig_type=std_logic lab=gn}
N 280 -130 280 -110 {lab=common}
C {devices/lab_pin.sym} 280 -110 0 0 {name=l31 sig_type=std_logic lab=common}
N 280 -160 300 -160 {lab=VSS}
C {devices/lab_pin.sym} 300 -160 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {matches its pair} 200 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 130 80 0 0 {name=Ma5 W=10 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 150 50 150 30 {lab=common}
C {devices/lab_pin.sym} 150 30 0 0 {name=l33 sig_type=std_logic lab=common}
N 110 80 90 80 {lab=NBIAS}
C {devices/lab_pin.sym} 90 80 0 0 {name=l34 sig_type=std_logic lab=NBIAS}
N 150 110 150 130 {lab=VSS}
C {devices/lab_pin.sym} 150 130 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 150 80 170 80 {lab=VSS}
C {devices/lab_pin.sym} 170 80 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {NBIAS x5, 0.2 mA} 70 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mb3 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -430 620 -450 {lab=VDD}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 580 -400 560 -400 {lab=mirrorb}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l38 sig_type=std_logic lab=mirrorb}
N 620 -370 620 -350 {lab=mirrorb}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l39 sig_type=std_logic lab=mirrorb}
N 620 -400 640 -400 {lab=VDD}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as true pair} 540 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -400 0 0 {name=Mb4 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 880 -430 880 -450 {lab=VDD}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 840 -400 820 -400 {lab=mirrorb}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l42 sig_type=std_logic lab=mirrorb}
N 880 -370 880 -350 {lab=stageb}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l43 sig_type=std_logic lab=stageb}
N 880 -400 900 -400 {lab=VDD}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {unity mirror} 800 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=Mb1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -190 620 -210 {lab=mirrorb}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l45 sig_type=std_logic lab=mirrorb}
N 580 -160 560 -160 {lab=gn}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l46 sig_type=std_logic lab=gn}
N 620 -130 620 -110 {lab=commonb}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l47 sig_type=std_logic lab=commonb}
N 620 -160 640 -160 {lab=VSS}
C {devices/lab_pin.sym} 640 -160 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as true pair} 540 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -160 0 0 {name=Mb2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 880 -190 880 -210 {lab=stageb}
C {devices/lab_pin.sym} 880 -210 0 0 {name=l49 sig_type=std_logic lab=stageb}
N 840 -160 820 -160 {lab=gp}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l50 sig_type=std_logic lab=gp}
N 880 -130 880 -110 {lab=commonb}
C {devices/lab_pin.sym} 880 -110 0 0 {name=l51 sig_type=std_logic lab=commonb}
N 880 -160 900 -160 {lab=VSS}
C {devices/lab_pin.sym} 900 -160 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {matches its pair} 800 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 730 80 0 0 {name=Mb5 W=10 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 750 50 750 30 {lab=commonb}
C {devices/lab_pin.sym} 750 30 0 0 {name=l53 sig_type=std_logic lab=commonb}
N 710 80 690 80 {lab=NBIAS}
C {devices/lab_pin.sym} 690 80 0 0 {name=l54 sig_type=std_logic lab=NBIAS}
N 750 110 750 130 {lab=VSS}
C {devices/lab_pin.sym} 750 130 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 750 80 770 80 {lab=VSS}
C {devices/lab_pin.sym} 770 80 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as true pair} 670 140 0 0 0.25 0.25 {}
T {INVERTERS AND CROSS-COUPLED KEEPERS} 1160 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M6p W=3.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -430 1220 -450 {lab=VDD}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l57 sig_type=std_logic lab=VDD}
N 1180 -400 1160 -400 {lab=stage}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l58 sig_type=std_logic lab=stage}
N 1220 -370 1220 -350 {lab=swing}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l59 sig_type=std_logic lab=swing}
N 1220 -400 1240 -400 {lab=VDD}
C {devices/lab_pin.sym} 1240 -400 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {trip point sets duty} 1140 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=M6n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -190 1220 -210 {lab=swing}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l61 sig_type=std_logic lab=swing}
N 1180 -160 1160 -160 {lab=stage}
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l62 sig_type=std_logic lab=stage}
N 1220 -130 1220 -110 {lab=VSS}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 1220 -160 1240 -160 {lab=VSS}
C {devices/lab_pin.sym} 1240 -160 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {paired with pfet above} 1140 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -400 0 0 {name=M7p W=3.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1470 -430 1470 -450 {lab=VDD}
C {devices/lab_pin.sym} 1470 -450 0 0 {name=l65 sig_type=std_logic lab=VDD}
N 1430 -400 1410 -400 {lab=stageb}
C {devices/lab_pin.sym} 1410 -400 0 0 {name=l66 sig_type=std_logic lab=stageb}
N 1470 -370 1470 -350 {lab=swingb}
C {devices/lab_pin.sym} 1470 -350 0 0 {name=l67 sig_type=std_logic lab=swingb}
N 1470 -400 1490 -400 {lab=VDD}
C {devices/lab_pin.sym} 1490 -400 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {matches M6} 1390 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -160 0 0 {name=M7n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1470 -190 1470 -210 {lab=swingb}
C {devices/lab_pin.sym} 1470 -210 0 0 {name=l69 sig_type=std_logic lab=swingb}
N 1430 -160 1410 -160 {lab=stageb}
C {devices/lab_pin.sym} 1410 -160 0 0 {name=l70 sig_type=std_logic lab=stageb}
N 1470 -130 1470 -110 {lab=VSS}
C {devices/lab_pin.sym} 1470 -110 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 1470 -160 1490 -160 {lab=VSS}
C {devices/lab_pin.sym} 1490 -160 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {paired with pfet above} 1390 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M8p W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -430 1720 -450 {lab=VDD}
C {devices/lab_pin.sym} 1720 -450 0 0 {name=l73 sig_type=std_logic lab=VDD}
N 1680 -400 1660 -400 {lab=swing}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l74 sig_type=std_logic lab=swing}
N 1720 -370 1720 -350 {lab=swingb}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l75 sig_type=std_logic lab=swingb}
N 1720 -400 1740 -400 {lab=VDD}
C {devices/lab_pin.sym} 1740 -400 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {keeper as strong as inv1, halves corner drift} 1640 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -160 0 0 {name=M8n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 -190 1720 -210 {lab=swingb}
C {devices/lab_pin.sym} 1720 -210 0 0 {name=l77 sig_type=std_logic lab=swingb}
N 1680 -160 1660 -160 {lab=swing}
C {devices/lab_pin.sym} 1660 -160 0 0 {name=l78 sig_type=std_logic lab=swing}
N 1720 -130 1720 -110 {lab=VSS}
C {devices/lab_pin.sym} 1720 -110 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 1720 -160 1740 -160 {lab=VSS}
C {devices/lab_pin.sym} 1740 -160 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {paired with pfet above} 1640 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -400 0 0 {name=M9p W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1970 -430 1970 -450 {lab=VDD}
C {devices/lab_pin.sym} 1970 -450 0 0 {name=l81 sig_type=std_logic lab=VDD}
N 1930 -400 1910 -400 {lab=swingb}
C {devices/lab_pin.sym} 1910 -400 0 0 {name=l82 sig_type=std_logic lab=swingb}
N 1970 -370 1970 -350 {lab=swing}
C {devices/lab_pin.sym} 1970 -350 0 0 {name=l83 sig_type=std_logic lab=swing}
N 1970 -400 1990 -400 {lab=VDD}
C {devices/lab_pin.sym} 1990 -400 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {matches M8} 1890 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -160 0 0 {name=M9n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1970 -190 1970 -210 {lab=swing}
C {devices/lab_pin.sym} 1970 -210 0 0 {name=l85 sig_type=std_logic lab=swing}
N 1930 -160 1910 -160 {lab=swingb}
C {devices/lab_pin.sym} 1910 -160 0 0 {name=l86 sig_type=std_logic lab=swingb}
N 1970 -130 1970 -110 {lab=VSS}
C {devices/lab_pin.sym} 1970 -110 0 0 {name=l87 sig_type=std_logic lab=VSS}
N 1970 -160 1990 -160 {lab=VSS}
C {devices/lab_pin.sym} 1990 -160 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {paired with pfet above} 1890 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M10p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2220 -430 2220 -450 {lab=VDD}
C {devices/lab_pin.sym} 2220 -450 0 0 {name=l89 sig_type=std_logic lab=VDD}
N 2180 -400 2160 -400 {lab=swing}
C {devices/lab_pin.sym} 2160 -400 0 0 {name=l90 sig_type=std_logic lab=swing}
N 2220 -370 2220 -350 {lab=OUT}
C {devices/lab_pin.sym} 2220 -350 0 0 {name=l91 sig_type=std_logic lab=OUT}
N 2220 -400 2240 -400 {lab=VDD}
C {devices/lab_pin.sym} 2240 -400 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {ratio centres duty at tt} 2140 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -160 0 0 {name=M10n W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 -190 2220 -210 {lab=OUT}
C {devices/lab_pin.sym} 2220 -210 0 0 {name=l93 sig_type=std_logic lab=OUT}
N 2180 -160 2160 -160 {lab=swing}
C {devices/lab_pin.sym} 2160 -160 0 0 {name=l94 sig_type=std_logic lab=swing}
N 2220 -130 2220 -110 {lab=VSS}
C {devices/lab_pin.sym} 2220 -110 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 2220 -160 2240 -160 {lab=VSS}
C {devices/lab_pin.sym} 2240 -160 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {paired with pfet above} 2140 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -400 0 0 {name=M11p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2470 -430 2470 -450 {lab=VDD}
C {devices/lab_pin.sym} 2470 -450 0 0 {name=l97 sig_type=std_logic lab=VDD}
N 2430 -400 2410 -400 {lab=swingb}
C {devices/lab_pin.sym} 2410 -400 0 0 {name=l98 sig_type=std_logic lab=swingb}
N 2470 -370 2470 -350 {lab=spare}
C {devices/lab_pin.sym} 2470 -350 0 0 {name=l99 sig_type=std_logic lab=spare}
N 2470 -400 2490 -400 {lab=VDD}
C {devices/lab_pin.sym} 2490 -400 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {load match for swingb} 2390 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -160 0 0 {name=M11n W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2470 -190 2470 -210 {lab=spare}
C {devices/lab_pin.sym} 2470 -210 0 0 {name=l101 sig_type=std_logic lab=spare}
N 2430 -160 2410 -160 {lab=swingb}
C {devices/lab_pin.sym} 2410 -160 0 0 {name=l102 sig_type=std_logic lab=swingb}
N 2470 -130 2470 -110 {lab=VSS}
C {devices/lab_pin.sym} 2470 -110 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 2470 -160 2490 -160 {lab=VSS}
C {devices/lab_pin.sym} 2490 -160 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {paired with pfet above} 2390 -100 0 0 0.25 0.25 {}
C {devices/capa.sym} 2750 -160 0 0 {name=C3 m=1 value=5f}
N 2750 -190 2750 -210 {lab=OUT}
C {devices/lab_pin.sym} 2750 -210 0 0 {name=l105 sig_type=std_logic lab=OUT}
N 2750 -130 2750 -110 {lab=VSS}
C {devices/lab_pin.sym} 2750 -110 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {wire estimate 5 fF} 2690 -100 0 0 0.25 0.25 {}
