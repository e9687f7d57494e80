v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 -460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -900 -420 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} -900 -380 0 0 {name=p4 lab=CKN}
C {devices/ipin.sym} -900 -340 0 0 {name=p5 lab=NBIAS}
C {devices/opin.sym} -900 -300 0 0 {name=p6 lab=IP}
C {devices/opin.sym} -900 -260 0 0 {name=p7 lab=IN}
C {devices/opin.sym} -900 -220 0 0 {name=p8 lab=QP}
C {devices/opin.sym} -900 -180 0 0 {name=p9 lab=QN}
C {devices/ipin.sym} -900 -140 0 0 {name=p10 lab=VCK}
T {CLOCK INPUT COUPLING} -900 -40 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -860 80 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N -860 50 -860 30 {lab=CKP}
C {devices/lab_pin.sym} -860 30 0 0 {name=l1 sig_type=std_logic lab=CKP}
N -860 110 -860 130 {lab=ckgp}
C {devices/lab_pin.sym} -860 130 0 0 {name=l2 sig_type=std_logic lab=ckgp}
T {300 fF, 5x clock gate load} -920 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -660 80 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N -660 50 -660 30 {lab=CKN}
C {devices/lab_pin.sym} -660 30 0 0 {name=l3 sig_type=std_logic lab=CKN}
N -660 110 -660 130 {lab=ckgn}
C {devices/lab_pin.sym} -660 130 0 0 {name=l4 sig_type=std_logic lab=ckgn}
T {matches C1} -720 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -860 300 0 0 {name=R1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
N -860 270 -860 250 {lab=VCK}
C {devices/lab_pin.sym} -860 250 0 0 {name=l5 sig_type=std_logic lab=VCK}
N -860 330 -860 350 {lab=ckgp}
C {devices/lab_pin.sym} -860 350 0 0 {name=l6 sig_type=std_logic lab=ckgp}
N -880 300 -900 300 {lab=VSS}
C {devices/lab_pin.sym} -900 300 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {20 k, corner near 30 MHz} -920 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -660 300 0 0 {name=R2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
N -660 270 -660 250 {lab=VCK}
C {devices/lab_pin.sym} -660 250 0 0 {name=l8 sig_type=std_logic lab=VCK}
N -660 330 -660 350 {lab=ckgn}
C {devices/lab_pin.sym} -660 350 0 0 {name=l9 sig_type=std_logic lab=ckgn}
N -680 300 -700 300 {lab=VSS}
C {devices/lab_pin.sym} -700 300 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {matches R1} -720 360 0 0 0.25 0.25 {}
T {MASTER LATCH} -40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 60 -420 0 0 {name=Rm1 W=2.85 L=3.1 model=res_high_po spiceprefix=X mult=1}
N 60 -450 60 -470 {lab=VDD}
C {devices/lab_pin.sym} 60 -470 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 60 -390 60 -370 {lab=IN}
C {devices/lab_pin.sym} 60 -370 0 0 {name=l16 sig_type=std_logic lab=IN}
N 40 -420 20 -420 {lab=VSS}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {500 ohm, 0.6 V swing at 1.2 mA} 0 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 560 -420 0 0 {name=Rm2 W=2.85 L=3.1 model=res_high_po spiceprefix=X mult=1}
N 560 -450 560 -470 {lab=VDD}
C {devices/lab_pin.sym} 560 -470 0 0 {name=l18 sig_type=std_logic lab=VDD}
N 560 -390 560 -370 {lab=IP}
C {devices/lab_pin.sym} 560 -370 0 0 {name=l19 sig_type=std_logic lab=IP}
N 540 -420 520 -420 {lab=VSS}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches Rm1} 500 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mm1 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -230 20 -250 {lab=IN}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l21 sig_type=std_logic lab=IN}
N -20 -200 -40 -200 {lab=QN}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l22 sig_type=std_logic lab=QN}
N 20 -170 20 -150 {lab=track_m}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l23 sig_type=std_logic lab=track_m}
N 20 -200 40 -200 {lab=VSS}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {switches fully on 0.3 V input} -60 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -200 0 0 {name=Mm2 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 240 -230 240 -250 {lab=IP}
C {devices/lab_pin.sym} 240 -250 0 0 {name=l25 sig_type=std_logic lab=IP}
N 200 -200 180 -200 {lab=QP}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l26 sig_type=std_logic lab=QP}
N 240 -170 240 -150 {lab=track_m}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l27 sig_type=std_logic lab=track_m}
N 240 -200 260 -200 {lab=VSS}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches Mm1} 160 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=Mm3 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 460 -230 460 -250 {lab=IN}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l29 sig_type=std_logic lab=IN}
N 420 -200 400 -200 {lab=IP}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l30 sig_type=std_logic lab=IP}
N 460 -170 460 -150 {lab=hold_m}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l31 sig_type=std_logic lab=hold_m}
N 460 -200 480 -200 {lab=VSS}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {wider than data pair for hold gain} 380 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -200 0 0 {name=Mm4 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 680 -230 680 -250 {lab=IP}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l33 sig_type=std_logic lab=IP}
N 640 -200 620 -200 {lab=IN}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l34 sig_type=std_logic lab=IN}
N 680 -170 680 -150 {lab=hold_m}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l35 sig_type=std_logic lab=hold_m}
N 680 -200 700 -200 {lab=VSS}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {matches Mm3} 600 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 110 40 0 0 {name=Mm5 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 130 10 130 -10 {lab=track_m}
C {devices/lab_pin.sym} 130 -10 0 0 {name=l37 sig_type=std_logic lab=track_m}
N 90 40 70 40 {lab=ckgp}
C {devices/lab_pin.sym} 70 40 0 0 {name=l38 sig_type=std_logic lab=ckgp}
N 130 70 130 90 {lab=tail_m}
C {devices/lab_pin.sym} 130 90 0 0 {name=l39 sig_type=std_logic lab=tail_m}
N 130 40 150 40 {lab=VSS}
C {devices/lab_pin.sym} 150 40 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {steers 1.2 mA at 0.3 V peak clock} 50 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 40 0 0 {name=Mm6 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 570 10 570 -10 {lab=hold_m}
C {devices/lab_pin.sym} 570 -10 0 0 {name=l41 sig_type=std_logic lab=hold_m}
N 530 40 510 40 {lab=ckgn}
C {devices/lab_pin.sym} 510 40 0 0 {name=l42 sig_type=std_logic lab=ckgn}
N 570 70 570 90 {lab=tail_m}
C {devices/lab_pin.sym} 570 90 0 0 {name=l43 sig_type=std_logic lab=tail_m}
N 570 40 590 40 {lab=VSS}
C {devices/lab_pin.sym} 590 40 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {matches Mm5} 490 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 260 0 0 {name=Mm7 W=10 L=0.5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 350 230 350 210 {lab=tail_m}
C {devices/lab_pin.sym} 350 210 0 0 {name=l45 sig_type=std_logic lab=tail_m}
N 310 260 290 260 {lab=NBIAS}
C {devices/lab_pin.sym} 290 260 0 0 {name=l46 sig_type=std_logic lab=NBIAS}
N 350 290 350 310 {lab=VSS}
C {devices/lab_pin.sym} 350 310 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 350 260 370 260 {lab=VSS}
C {devices/lab_pin.sym} 370 260 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {NBIAS x30, 1.2 mA} 270 320 0 0 0.25 0.25 {}
T {SLAVE LATCH} 1060 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1160 -420 0 0 {name=Rs1 W=2.85 L=3.1 model=res_high_po spiceprefix=X mult=1}
N 1160 -450 1160 -470 {lab=VDD}
C {devices/lab_pin.sym} 1160 -470 0 0 {name=l49 sig_type=std_logic lab=VDD}
N 1160 -390 1160 -370 {lab=QN}
C {devices/lab_pin.sym} 1160 -370 0 0 {name=l50 sig_type=std_logic lab=QN}
N 1140 -420 1120 -420 {lab=VSS}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {500 ohm, 0.6 V swing at 1.2 mA} 1100 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1660 -420 0 0 {name=Rs2 W=2.85 L=3.1 model=res_high_po spiceprefix=X mult=1}
N 1660 -450 1660 -470 {lab=VDD}
C {devices/lab_pin.sym} 1660 -470 0 0 {name=l52 sig_type=std_logic lab=VDD}
N 1660 -390 1660 -370 {lab=QP}
C {devices/lab_pin.sym} 1660 -370 0 0 {name=l53 sig_type=std_logic lab=QP}
N 1640 -420 1620 -420 {lab=VSS}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {matches Rs1} 1600 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=Ms1 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -230 1120 -250 {lab=QN}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l55 sig_type=std_logic lab=QN}
N 1080 -200 1060 -200 {lab=IP}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l56 sig_type=std_logic lab=IP}
N 1120 -170 1120 -150 {lab=track_s}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l57 sig_type=std_logic lab=track_s}
N 1120 -200 1140 -200 {lab=VSS}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {switches fully on 0.3 V input} 1040 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -200 0 0 {name=Ms2 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1340 -230 1340 -250 {lab=QP}
C {devices/lab_pin.sym} 1340 -250 0 0 {name=l59 sig_type=std_logic lab=QP}
N 1300 -200 1280 -200 {lab=IN}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l60 sig_type=std_logic lab=IN}
N 1340 -170 1340 -150 {lab=track_s}
C {devices/lab_pin.sym} 1340 -150 0 0 {name=l61 sig_type=std_logic lab=track_s}
N 1340 -200 1360 -200 {lab=VSS}
C {devices/lab_pin.sym} 1360 -200 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {matches Ms1} 1260 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -200 0 0 {name=Ms3 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1560 -230 1560 -250 {lab=QN}
C {devices/lab_pin.sym} 1560 -250 0 0 {name=l63 sig_type=std_logic lab=QN}
N 1520 -200 1500 -200 {lab=QP}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l64 sig_type=std_logic lab=QP}
N 1560 -170 1560 -150 {lab=hold_s}
C {devices/lab_pin.sym} 1560 -150 0 0 {name=l65 sig_type=std_logic lab=hold_s}
N 1560 -200 1580 -200 {lab=VSS}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {wider than data pair for hold gain} 1480 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -200 0 0 {name=Ms4 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1780 -230 1780 -250 {lab=QP}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l67 sig_type=std_logic lab=QP}
N 1740 -200 1720 -200 {lab=QN}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l68 sig_type=std_logic lab=QN}
N 1780 -170 1780 -150 {lab=hold_s}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l69 sig_type=std_logic lab=hold_s}
N 1780 -200 1800 -200 {lab=VSS}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {matches Ms3} 1700 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1210 40 0 0 {name=Ms5 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1230 10 1230 -10 {lab=track_s}
C {devices/lab_pin.sym} 1230 -10 0 0 {name=l71 sig_type=std_logic lab=track_s}
N 1190 40 1170 40 {lab=ckgn}
C {devices/lab_pin.sym} 1170 40 0 0 {name=l72 sig_type=std_logic lab=ckgn}
N 1230 70 1230 90 {lab=tail_s}
C {devices/lab_pin.sym} 1230 90 0 0 {name=l73 sig_type=std_logic lab=tail_s}
N 1230 40 1250 40 {lab=VSS}
C {devices/lab_pin.sym} 1250 40 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {steers 1.2 mA at 0.3 V peak clock} 1150 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 40 0 0 {name=Ms6 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1670 10 1670 -10 {lab=hold_s}
C {devices/lab_pin.sym} 1670 -10 0 0 {name=l75 sig_type=std_logic lab=hold_s}
N 1630 40 1610 40 {lab=ckgp}
C {devices/lab_pin.sym} 1610 40 0 0 {name=l76 sig_type=std_logic lab=ckgp}
N 1670 70 1670 90 {lab=tail_s}
C {devices/lab_pin.sym} 1670 90 0 0 {name=l77 sig_type=std_logic lab=tail_s}
N 1670 40 1690 40 {lab=VSS}
C {devices/lab_pin.sym} 1690 40 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {matches Ms5} 1590 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1430 260 0 0 {name=Ms7 W=10 L=0.5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1450 230 1450 210 {lab=tail_s}
C {devices/lab_pin.sym} 1450 210 0 0 {name=l79 sig_type=std_logic lab=tail_s}
N 1410 260 1390 260 {lab=NBIAS}
C {devices/lab_pin.sym} 1390 260 0 0 {name=l80 sig_type=std_logic lab=NBIAS}
N 1450 290 1450 310 {lab=VSS}
C {devices/lab_pin.sym} 1450 310 0 0 {name=l81 sig_type=std_logic lab=VSS}
N 1450 260 1470 260 {lab=VSS}
C {devices/lab_pin.sym} 1470 260 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {NBIAS x30, 1.2 mA} 1370 320 0 0 0.25 0.25 {}
