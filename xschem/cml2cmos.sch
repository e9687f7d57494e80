v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -640 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -640 -390 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -640 -360 0 0 {name=p5 lab=NBIAS}
C {devices/lab_pin.sym} -640 -360 0 1 {name=l1 sig_type=std_logic lab=NBIAS}
N -640 -420 -600 -420 {lab=VDD}
C {devices/lab_pin.sym} -600 -420 0 1 {name=l2 sig_type=std_logic lab=VDD}
N -640 -390 -600 -390 {lab=VSS}
C {devices/lab_pin.sym} -600 -390 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {INPUT COUPLING} -640 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -640 -90 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -640 470 0 0 {name=p4 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -60 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF, 15x the pair gate} -290 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 500 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {matches C1} -290 480 0 0 0.25 0.25 {}
N -640 -90 -300 -90 {lab=INP}
N -640 470 -300 470 {lab=INN}
C {sky130_fd_pr/res_high_po.sym} -500 150 0 0 {name=R3 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
N -520 150 -540 150 {lab=VSS}
C {devices/lab_pin.sym} -540 150 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {top of the 1.2 V gate bias} -640 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -500 300 0 0 {name=R4 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
N -520 300 -540 300 {lab=VSS}
C {devices/lab_pin.sym} -540 300 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {20 uA in the divider} -640 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -400 60 0 0 {name=R1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
N -420 60 -440 60 {lab=VSS}
C {devices/lab_pin.sym} -440 60 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {20 k, corner near 40 MHz} -390 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -400 400 0 0 {name=R2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
N -420 400 -440 400 {lab=VSS}
C {devices/lab_pin.sym} -440 400 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {matches R1} -390 380 0 0 0.25 0.25 {}
N -500 120 -500 100 {lab=VDD}
C {devices/lab_pin.sym} -500 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
N -500 330 -500 350 {lab=VSS}
C {devices/lab_pin.sym} -500 350 0 0 {name=l9 sig_type=std_logic lab=VSS}
N -500 180 -500 225 {lab=vb}
N -500 225 -500 270 {lab=vb}
N -500 225 -400 225 {lab=vb}
N -400 90 -400 225 {lab=vb}
N -400 225 -400 370 {lab=vb}
N -300 -30 -300 0 {lab=gp}
N -400 30 -400 0 {lab=gp}
N -400 0 -300 0 {lab=gp}
N -300 0 -160 0 {lab=gp}
N -160 0 -60 0 {lab=gp}
N -160 0 -160 860 {lab=gp}
N -160 860 300 860 {lab=gp}
N 300 860 300 640 {lab=gp}
N 300 640 260 640 {lab=gp}
N -300 530 -300 640 {lab=gn}
N -400 430 -400 640 {lab=gn}
N -400 640 -300 640 {lab=gn}
N -300 640 -230 640 {lab=gn}
N -230 640 -60 640 {lab=gn}
N -230 640 -230 330 {lab=gn}
N -230 330 320 330 {lab=gn}
N 320 330 320 0 {lab=gn}
N 320 0 260 0 {lab=gn}
T {TRUE PATH} -40 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 1 {name=Ma3 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode of the mirror} -170 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=Ma4 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unity mirror} 240 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 0 0 0 {name=Ma1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair, min length} -170 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 1 {name=Ma2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches left} 200 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 120 0 0 {name=Ma5 W=10 L=0.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NBIAS x3, 0.3 mA} 130 150 0 0 0.25 0.25 {}
N -20 -230 -20 -250 {lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 220 -230 220 -250 {lab=VDD}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l11 sig_type=std_logic lab=VDD}
N -20 -200 -40 -200 {lab=VDD}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 220 -200 240 -200 {lab=VDD}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
N -20 0 0 0 {lab=VSS}
C {devices/lab_pin.sym} 0 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 220 0 200 0 {lab=VSS}
C {devices/lab_pin.sym} 200 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 100 120 120 120 {lab=VSS}
C {devices/lab_pin.sym} 120 120 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 100 150 100 170 {lab=VSS}
C {devices/lab_pin.sym} 100 170 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 60 120 40 120 {lab=NBIAS}
C {devices/lab_pin.sym} 40 120 0 0 {name=l18 sig_type=std_logic lab=NBIAS}
N -20 -170 -20 -140 {lab=mirrora}
N -20 -140 -20 -30 {lab=mirrora}
N -20 -140 100 -140 {lab=mirrora}
N 100 -140 100 -200 {lab=mirrora}
N 20 -200 100 -200 {lab=mirrora}
N 100 -200 180 -200 {lab=mirrora}
N 220 -170 220 -100 {lab=stagea}
N 220 -100 220 -30 {lab=stagea}
N -20 30 -20 60 {lab=commona}
N -20 60 100 60 {lab=commona}
N 100 60 220 60 {lab=commona}
N 220 60 220 30 {lab=commona}
N 100 60 100 90 {lab=commona}
C {sky130_fd_pr/pfet_01v8.sym} 380 -160 0 0 {name=Ma6 W=7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {7/2 for matching} 330 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -40 0 0 {name=Ma7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 -190 400 -210 {lab=VDD}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 400 -10 400 10 {lab=VSS}
C {devices/lab_pin.sym} 400 10 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 400 -160 420 -160 {lab=VDD}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 400 -40 420 -40 {lab=VSS}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 220 -100 360 -100 {lab=stagea}
N 360 -160 360 -100 {lab=stagea}
N 360 -100 360 -40 {lab=stagea}
N 400 -130 400 -100 {lab=swinga}
N 400 -100 400 -70 {lab=swinga}
C {sky130_fd_pr/pfet_01v8.sym} 760 -160 0 0 {name=Ma10 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {12/4 for fast edges} 700 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -40 0 0 {name=Ma11 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 -190 780 -210 {lab=VDD}
C {devices/lab_pin.sym} 780 -210 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 780 -10 780 10 {lab=VSS}
C {devices/lab_pin.sym} 780 10 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 780 -160 800 -160 {lab=VDD}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 780 -40 800 -40 {lab=VSS}
C {devices/lab_pin.sym} 800 -40 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 740 -160 740 -100 {lab=swinga}
N 740 -100 740 -40 {lab=swinga}
N 780 -130 780 -100 {lab=OUT}
N 780 -100 780 -70 {lab=OUT}
T {COMPLEMENT PATH} -40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 1 {name=Mb3 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode of the mirror} -170 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=Mb4 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unity mirror} 240 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 640 0 0 {name=Mb1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair, min length} -170 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 640 0 1 {name=Mb2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches left} 200 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 760 0 0 {name=Mb5 W=10 L=0.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NBIAS x3, 0.3 mA} 130 790 0 0 0.25 0.25 {}
N -20 410 -20 390 {lab=VDD}
C {devices/lab_pin.sym} -20 390 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 220 410 220 390 {lab=VDD}
C {devices/lab_pin.sym} 220 390 0 0 {name=l28 sig_type=std_logic lab=VDD}
N -20 440 -40 440 {lab=VDD}
C {devices/lab_pin.sym} -40 440 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 220 440 240 440 {lab=VDD}
C {devices/lab_pin.sym} 240 440 0 1 {name=l30 sig_type=std_logic lab=VDD}
N -20 640 0 640 {lab=VSS}
C {devices/lab_pin.sym} 0 640 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 220 640 200 640 {lab=VSS}
C {devices/lab_pin.sym} 200 640 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 100 760 120 760 {lab=VSS}
C {devices/lab_pin.sym} 120 760 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 100 790 100 810 {lab=VSS}
C {devices/lab_pin.sym} 100 810 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 60 760 40 760 {lab=NBIAS}
C {devices/lab_pin.sym} 40 760 0 0 {name=l35 sig_type=std_logic lab=NBIAS}
N -20 470 -20 500 {lab=mirrorb}
N -20 500 -20 610 {lab=mirrorb}
N -20 500 100 500 {lab=mirrorb}
N 100 500 100 440 {lab=mirrorb}
N 20 440 100 440 {lab=mirrorb}
N 100 440 180 440 {lab=mirrorb}
N 220 470 220 540 {lab=stageb}
N 220 540 220 610 {lab=stageb}
N -20 670 -20 700 {lab=commonb}
N -20 700 100 700 {lab=commonb}
N 100 700 220 700 {lab=commonb}
N 220 700 220 670 {lab=commonb}
N 100 700 100 730 {lab=commonb}
C {sky130_fd_pr/pfet_01v8.sym} 380 480 0 0 {name=Mb6 W=7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {7/2 for matching} 330 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 600 0 0 {name=Mb7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 450 400 430 {lab=VDD}
C {devices/lab_pin.sym} 400 430 0 0 {name=l36 sig_type=std_logic lab=VDD}
N 400 630 400 650 {lab=VSS}
C {devices/lab_pin.sym} 400 650 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 400 480 420 480 {lab=VDD}
C {devices/lab_pin.sym} 420 480 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 400 600 420 600 {lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 220 540 360 540 {lab=stageb}
N 360 480 360 540 {lab=stageb}
N 360 540 360 600 {lab=stageb}
N 400 510 400 540 {lab=swingb}
N 400 540 400 570 {lab=swingb}
C {sky130_fd_pr/pfet_01v8.sym} 760 480 0 0 {name=Mb10 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {12/4 for fast edges} 700 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 0 {name=Mb11 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 450 780 430 {lab=VDD}
C {devices/lab_pin.sym} 780 430 0 0 {name=l40 sig_type=std_logic lab=VDD}
N 780 630 780 650 {lab=VSS}
C {devices/lab_pin.sym} 780 650 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 780 480 800 480 {lab=VDD}
C {devices/lab_pin.sym} 800 480 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 780 600 800 600 {lab=VSS}
C {devices/lab_pin.sym} 800 600 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 740 480 740 540 {lab=swingb}
N 740 540 740 600 {lab=swingb}
N 780 510 780 540 {lab=OUTB}
N 780 540 780 570 {lab=OUTB}
T {KEEPERS} 540 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -160 0 0 {name=MK1p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -40 0 0 {name=MK1n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 -190 600 -210 {lab=VDD}
C {devices/lab_pin.sym} 600 -210 0 0 {name=l44 sig_type=std_logic lab=VDD}
N 600 -10 600 10 {lab=VSS}
C {devices/lab_pin.sym} 600 10 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 600 -160 620 -160 {lab=VDD}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 600 -40 620 -40 {lab=VSS}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 600 -130 600 -100 {lab=swinga}
N 600 -100 600 -70 {lab=swinga}
N 560 -160 560 -40 {lab=swingb}
N 560 -40 560 200 {lab=swingb}
N 560 200 680 200 {lab=swingb}
N 680 200 680 540 {lab=swingb}
C {sky130_fd_pr/pfet_01v8.sym} 580 480 0 0 {name=MK2p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 600 0 0 {name=MK2n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 450 600 430 {lab=VDD}
C {devices/lab_pin.sym} 600 430 0 0 {name=l48 sig_type=std_logic lab=VDD}
N 600 630 600 650 {lab=VSS}
C {devices/lab_pin.sym} 600 650 0 0 {name=l49 sig_type=std_logic lab=VSS}
N 600 480 620 480 {lab=VDD}
C {devices/lab_pin.sym} 620 480 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 600 600 620 600 {lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 600 510 600 540 {lab=swingb}
N 600 540 600 570 {lab=swingb}
N 560 480 560 600 {lab=swinga}
N 560 600 560 840 {lab=swinga}
N 560 840 660 840 {lab=swinga}
N 660 840 660 -100 {lab=swinga}
T {6/2: ties swinga to swingb,
stronger ones latch} 470 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -160 0 0 {name=MK3p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 -40 0 0 {name=MK3n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 -190 980 -210 {lab=VDD}
C {devices/lab_pin.sym} 980 -210 0 0 {name=l52 sig_type=std_logic lab=VDD}
N 980 -10 980 10 {lab=VSS}
C {devices/lab_pin.sym} 980 10 0 0 {name=l53 sig_type=std_logic lab=VSS}
N 980 -160 1000 -160 {lab=VDD}
C {devices/lab_pin.sym} 1000 -160 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 980 -40 1000 -40 {lab=VSS}
C {devices/lab_pin.sym} 1000 -40 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 980 -130 980 -100 {lab=OUT}
N 980 -100 980 -70 {lab=OUT}
N 940 -160 940 -40 {lab=OUTB}
N 940 -40 940 200 {lab=OUTB}
N 940 200 1060 200 {lab=OUTB}
N 1060 200 1060 540 {lab=OUTB}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=MK4p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MK4n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 450 980 430 {lab=VDD}
C {devices/lab_pin.sym} 980 430 0 0 {name=l56 sig_type=std_logic lab=VDD}
N 980 630 980 650 {lab=VSS}
C {devices/lab_pin.sym} 980 650 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 980 480 1000 480 {lab=VDD}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 980 600 1000 600 {lab=VSS}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 980 510 980 540 {lab=OUTB}
N 980 540 980 570 {lab=OUTB}
N 940 480 940 600 {lab=OUT}
N 940 600 940 840 {lab=OUT}
N 940 840 1040 840 {lab=OUT}
N 1040 840 1040 -100 {lab=OUT}
T {6/2: cancel the output
inverters' p/n ratio} 880 260 0 0 0.25 0.25 {}
N 400 -100 600 -100 {lab=swinga}
N 600 -100 660 -100 {lab=swinga}
N 660 -100 740 -100 {lab=swinga}
N 780 -100 980 -100 {lab=OUT}
N 980 -100 1040 -100 {lab=OUT}
N 1040 -100 1140 -100 {lab=OUT}
N 400 540 600 540 {lab=swingb}
N 600 540 680 540 {lab=swingb}
N 680 540 740 540 {lab=swingb}
N 780 540 980 540 {lab=OUTB}
N 980 540 1060 540 {lab=OUTB}
N 1060 540 1140 540 {lab=OUTB}
C {devices/opin.sym} 1240 -100 0 0 {name=p6 lab=OUT}
N 1140 -100 1240 -100 {lab=OUT}
C {devices/capa.sym} 1140 -40 0 0 {name=C3 m=1 value=5f}
T {wire estimate 5 fF} 1160 -30 0 0 0.25 0.25 {}
N 1140 -100 1140 -70 {lab=OUT}
N 1140 -10 1140 10 {lab=VSS}
C {devices/lab_pin.sym} 1140 10 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1140 600 0 0 {name=C4 m=1 value=5f}
T {wire estimate, matches C3} 1160 610 0 0 0.25 0.25 {}
N 1140 540 1140 570 {lab=OUTB}
N 1140 630 1140 650 {lab=VSS}
C {devices/lab_pin.sym} 1140 650 0 0 {name=l61 sig_type=std_logic lab=VSS}
