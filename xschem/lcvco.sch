v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 420 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -100 -620 0 1 {name=p3 lab=ITAIL_REF}
C {devices/ipin.sym} -100 -100 0 0 {name=p4 lab=VCTRL}
C {devices/ipin.sym} -100 -20 0 0 {name=p5 lab=B4}
C {devices/ipin.sym} -100 20 0 0 {name=p6 lab=B3}
C {devices/ipin.sym} -100 60 0 0 {name=p7 lab=B2}
C {devices/ipin.sym} -100 100 0 0 {name=p8 lab=B1}
C {devices/ipin.sym} -100 140 0 0 {name=p9 lab=B0}
C {devices/iopin.sym} 1900 -560 0 0 {name=p10 lab=CT}
C {devices/iopin.sym} 1900 -300 0 0 {name=p11 lab=OUTP}
C {devices/iopin.sym} 1900 100 0 0 {name=p12 lab=OUTN}
N -100 -800 0 -800 {lab=VDD}
N 0 -800 120 -800 {lab=VDD}
N 120 -800 320 -800 {lab=VDD}
N -100 420 650 420 {lab=VSS}
N 650 420 900 420 {lab=VSS}
T {TAIL FROM THE FLAT REFERENCE} -60 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 0 {name=MREF W=10 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {diode for the 100 uA sink of cgm_bias, L 1 for flicker} 140 -760 0 0 0.15 0.15 {}
N 120 -730 120 -800 {lab=VDD}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l1 lab=VDD}
N 80 -700 60 -700 {lab=ITAIL_REF}
N 60 -700 60 -620 {lab=ITAIL_REF}
N 120 -670 120 -620 {lab=ITAIL_REF}
N -100 -620 0 -620 {lab=ITAIL_REF}
N 0 -620 60 -620 {lab=ITAIL_REF}
N 60 -620 120 -620 {lab=ITAIL_REF}
N 120 -620 260 -620 {lab=ITAIL_REF}
N 260 -620 260 -700 {lab=ITAIL_REF}
N 260 -700 280 -700 {lab=ITAIL_REF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -690 0 0 {name=CREF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF, gate filter} -150 -700 0 0 0.15 0.15 {}
N 0 -720 0 -800 {lab=VDD}
N 0 -660 0 -620 {lab=ITAIL_REF}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MTAIL W=10 L=1 nf=1 mult=300 model=pfet_01v8 spiceprefix=X}
T {x75 of MREF, 7.5 mA flat, for gm Rp / 2 of 2.5 at ss_hot} 340 -760 0 0 0.15 0.15 {}
N 320 -730 320 -800 {lab=VDD}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l2 lab=VDD}
N 320 -670 320 -560 {lab=CT}
N 320 -560 1900 -560 {lab=CT}
T {to the coil's centre tap, outside the cell} 700 -590 0 0 0.15 0.15 {}
T {CROSS-COUPLED PAIR} 440 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MPAIRP W=5 L=0.25 nf=1 mult=112 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 1 {name=MPAIRN W=5 L=0.25 nf=1 mult=112 model=nfet_01v8 spiceprefix=X}
T {560/0.25 a side, near weak inversion;} 300 250 0 0 0.15 0.15 {}
T {L 0.25 keeps gds low, wider costs bank range} 300 270 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 200 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l4 lab=VSS}
N 520 170 520 120 {lab=OUTP}
N 520 120 520 -300 {lab=OUTP}
N 780 170 780 140 {lab=OUTN}
N 780 140 780 100 {lab=OUTN}
N 480 200 460 200 {lab=OUTN}
N 460 200 460 140 {lab=OUTN}
N 460 140 780 140 {lab=OUTN}
N 820 200 840 200 {lab=OUTP}
N 840 200 840 120 {lab=OUTP}
N 840 120 520 120 {lab=OUTP}
N 520 230 520 260 {lab=PAIRSRC}
N 520 260 650 260 {lab=PAIRSRC}
N 650 260 780 260 {lab=PAIRSRC}
N 780 260 780 230 {lab=PAIRSRC}
N 780 260 900 260 {lab=PAIRSRC}
N 900 260 900 290 {lab=PAIRSRC}
C {sky130_fd_pr/res_high_po.sym} 650 320 0 0 {name=RLIFT W=36 L=5 model=res_high_po spiceprefix=X mult=1}
T {56 ohm lift} 540 330 0 0 0.15 0.15 {}
N 650 260 650 290 {lab=PAIRSRC}
C {devices/lab_wire.sym} 650 260 0 0 {name=l5 lab=PAIRSRC}
N 650 350 650 420 {lab=VSS}
C {devices/lab_pin.sym} 630 320 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 320 0 0 {name=CLIFT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {2 pF, shorts the 2f ripple} 920 310 0 0 0.15 0.15 {}
N 900 350 900 420 {lab=VSS}
T {RLIFT raises the tank common mode by about 0.4 V, so that the varactors' steep slope lands} 440 450 0 0 0.15 0.15 {}
T {inside the tracking window. Its drop follows VDD, as the tail current does.} 440 470 0 0 0.15 0.15 {}
T {VARACTORS} 940 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -230 0 0 {name=MVARP W=15 L=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
N 980 -230 980 -300 {lab=OUTP}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l9 lab=VCTRL}
C {sky130_fd_pr/pfet_01v8.sym} 1000 30 0 0 {name=MVARN W=15 L=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
N 980 30 980 100 {lab=OUTN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l12 lab=VCTRL}
T {gate on the tank, well on VCTRL, source and drain on VSS,} 940 -380 0 0 0.15 0.15 {}
T {so the channel never inverts. 15 um fingers set Kvco near 200 MHz/V} 940 -360 0 0 0.15 0.15 {}
T {SWITCHED MIM BANK, BIT k IS 2^k UNITS} 1110 -460 0 0 0.3 0.3 {}
T {unit: 2 x 55 fF MIM for a 20 to 27 MHz step, 24/0.15 switch (37 ohm), 51 kohm plate bias from the inverted bit} 1110 -420 0 0 0.15 0.15 {}
T {B4, 16 units} 1110 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -240 0 0 {name=CB4P model=cap_mim_m3_1 W=5.25 L=5.25 MF=16 spiceprefix=X}
N 1150 -270 1150 -300 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -150 0 0 {name=MSW4 W=24 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1110 -150 0 0 {name=l13 lab=B4}
C {devices/lab_pin.sym} 1150 -150 0 1 {name=l14 lab=VSS}
N 1150 -210 1150 -180 {lab=SW4P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -60 2 0 {name=CB4N model=cap_mim_m3_1 W=5.25 L=5.25 MF=16 spiceprefix=X}
N 1150 -120 1150 -90 {lab=SW4N}
N 1150 -30 1150 100 {lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 1210 -240 2 0 {name=RB4P W=0.35 L=54 model=res_high_po spiceprefix=X mult=16}
C {devices/lab_pin.sym} 1210 -270 0 1 {name=l15 lab=B4_B}
C {devices/lab_pin.sym} 1230 -240 0 1 {name=l16 lab=VSS}
C {devices/lab_wire.sym} 1150 -210 0 0 {name=l17 lab=SW4P}
C {devices/lab_wire.sym} 1150 -90 0 0 {name=l18 lab=SW4N}
N 1210 -210 1150 -210 {lab=SW4P}
C {sky130_fd_pr/res_high_po.sym} 1210 -60 0 0 {name=RB4N W=0.35 L=54 model=res_high_po spiceprefix=X mult=16}
C {devices/lab_pin.sym} 1210 -30 0 1 {name=l19 lab=B4_B}
C {devices/lab_pin.sym} 1190 -60 0 0 {name=l20 lab=VSS}
N 1210 -90 1150 -90 {lab=SW4N}
C {sky130_fd_pr/pfet_01v8.sym} 1150 220 0 0 {name=MINV4P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1150 320 0 0 {name=MINV4N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 190 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1170 220 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1170 350 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1170 320 0 1 {name=l24 lab=VSS}
N 1130 220 1110 220 {lab=B4}
N 1110 220 1110 270 {lab=B4}
N 1110 270 1110 320 {lab=B4}
N 1110 320 1130 320 {lab=B4}
C {devices/lab_pin.sym} 1110 270 0 0 {name=l25 lab=B4}
N 1170 250 1170 270 {lab=B4_B}
N 1170 270 1170 290 {lab=B4_B}
C {devices/lab_pin.sym} 1170 270 0 1 {name=l26 lab=B4_B}
T {B3, 8 units} 1250 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1290 -240 0 0 {name=CB3P model=cap_mim_m3_1 W=5.25 L=5.25 MF=8 spiceprefix=X}
N 1290 -270 1290 -300 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1270 -150 0 0 {name=MSW3 W=24 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -150 0 0 {name=l27 lab=B3}
C {devices/lab_pin.sym} 1290 -150 0 1 {name=l28 lab=VSS}
N 1290 -210 1290 -180 {lab=SW3P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1290 -60 2 0 {name=CB3N model=cap_mim_m3_1 W=5.25 L=5.25 MF=8 spiceprefix=X}
N 1290 -120 1290 -90 {lab=SW3N}
N 1290 -30 1290 100 {lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 1350 -240 2 0 {name=RB3P W=0.35 L=54 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 1350 -270 0 1 {name=l29 lab=B3_B}
C {devices/lab_pin.sym} 1370 -240 0 1 {name=l30 lab=VSS}
C {devices/lab_wire.sym} 1290 -210 0 0 {name=l31 lab=SW3P}
C {devices/lab_wire.sym} 1290 -90 0 0 {name=l32 lab=SW3N}
N 1350 -210 1290 -210 {lab=SW3P}
C {sky130_fd_pr/res_high_po.sym} 1350 -60 0 0 {name=RB3N W=0.35 L=54 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 1350 -30 0 1 {name=l33 lab=B3_B}
C {devices/lab_pin.sym} 1330 -60 0 0 {name=l34 lab=VSS}
N 1350 -90 1290 -90 {lab=SW3N}
C {sky130_fd_pr/pfet_01v8.sym} 1290 220 0 0 {name=MINV3P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1290 320 0 0 {name=MINV3N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1310 190 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1310 220 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1310 350 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1310 320 0 1 {name=l38 lab=VSS}
N 1270 220 1250 220 {lab=B3}
N 1250 220 1250 270 {lab=B3}
N 1250 270 1250 320 {lab=B3}
N 1250 320 1270 320 {lab=B3}
C {devices/lab_pin.sym} 1250 270 0 0 {name=l39 lab=B3}
N 1310 250 1310 270 {lab=B3_B}
N 1310 270 1310 290 {lab=B3_B}
C {devices/lab_pin.sym} 1310 270 0 1 {name=l40 lab=B3_B}
T {B2, 4 units} 1390 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1430 -240 0 0 {name=CB2P model=cap_mim_m3_1 W=5.25 L=5.25 MF=4 spiceprefix=X}
N 1430 -270 1430 -300 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1410 -150 0 0 {name=MSW2 W=24 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1390 -150 0 0 {name=l41 lab=B2}
C {devices/lab_pin.sym} 1430 -150 0 1 {name=l42 lab=VSS}
N 1430 -210 1430 -180 {lab=SW2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1430 -60 2 0 {name=CB2N model=cap_mim_m3_1 W=5.25 L=5.25 MF=4 spiceprefix=X}
N 1430 -120 1430 -90 {lab=SW2N}
N 1430 -30 1430 100 {lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 1490 -240 2 0 {name=RB2P W=0.35 L=54 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1490 -270 0 1 {name=l43 lab=B2_B}
C {devices/lab_pin.sym} 1510 -240 0 1 {name=l44 lab=VSS}
C {devices/lab_wire.sym} 1430 -210 0 0 {name=l45 lab=SW2P}
C {devices/lab_wire.sym} 1430 -90 0 0 {name=l46 lab=SW2N}
N 1490 -210 1430 -210 {lab=SW2P}
C {sky130_fd_pr/res_high_po.sym} 1490 -60 0 0 {name=RB2N W=0.35 L=54 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1490 -30 0 1 {name=l47 lab=B2_B}
C {devices/lab_pin.sym} 1470 -60 0 0 {name=l48 lab=VSS}
N 1490 -90 1430 -90 {lab=SW2N}
C {sky130_fd_pr/pfet_01v8.sym} 1430 220 0 0 {name=MINV2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1430 320 0 0 {name=MINV2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1450 190 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1450 220 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1450 350 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1450 320 0 1 {name=l52 lab=VSS}
N 1410 220 1390 220 {lab=B2}
N 1390 220 1390 270 {lab=B2}
N 1390 270 1390 320 {lab=B2}
N 1390 320 1410 320 {lab=B2}
C {devices/lab_pin.sym} 1390 270 0 0 {name=l53 lab=B2}
N 1450 250 1450 270 {lab=B2_B}
N 1450 270 1450 290 {lab=B2_B}
C {devices/lab_pin.sym} 1450 270 0 1 {name=l54 lab=B2_B}
T {B1, 2 units} 1530 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1570 -240 0 0 {name=CB1P model=cap_mim_m3_1 W=5.25 L=5.25 MF=2 spiceprefix=X}
N 1570 -270 1570 -300 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -150 0 0 {name=MSW1 W=24 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1530 -150 0 0 {name=l55 lab=B1}
C {devices/lab_pin.sym} 1570 -150 0 1 {name=l56 lab=VSS}
N 1570 -210 1570 -180 {lab=SW1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1570 -60 2 0 {name=CB1N model=cap_mim_m3_1 W=5.25 L=5.25 MF=2 spiceprefix=X}
N 1570 -120 1570 -90 {lab=SW1N}
N 1570 -30 1570 100 {lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 1630 -240 2 0 {name=RB1P W=0.35 L=54 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1630 -270 0 1 {name=l57 lab=B1_B}
C {devices/lab_pin.sym} 1650 -240 0 1 {name=l58 lab=VSS}
C {devices/lab_wire.sym} 1570 -210 0 0 {name=l59 lab=SW1P}
C {devices/lab_wire.sym} 1570 -90 0 0 {name=l60 lab=SW1N}
N 1630 -210 1570 -210 {lab=SW1P}
C {sky130_fd_pr/res_high_po.sym} 1630 -60 0 0 {name=RB1N W=0.35 L=54 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1630 -30 0 1 {name=l61 lab=B1_B}
C {devices/lab_pin.sym} 1610 -60 0 0 {name=l62 lab=VSS}
N 1630 -90 1570 -90 {lab=SW1N}
C {sky130_fd_pr/pfet_01v8.sym} 1570 220 0 0 {name=MINV1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1570 320 0 0 {name=MINV1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1590 190 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1590 220 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1590 350 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1590 320 0 1 {name=l66 lab=VSS}
N 1550 220 1530 220 {lab=B1}
N 1530 220 1530 270 {lab=B1}
N 1530 270 1530 320 {lab=B1}
N 1530 320 1550 320 {lab=B1}
C {devices/lab_pin.sym} 1530 270 0 0 {name=l67 lab=B1}
N 1590 250 1590 270 {lab=B1_B}
N 1590 270 1590 290 {lab=B1_B}
C {devices/lab_pin.sym} 1590 270 0 1 {name=l68 lab=B1_B}
T {B0, 1 unit} 1670 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1710 -240 0 0 {name=CB0P model=cap_mim_m3_1 W=5.25 L=5.25 MF=1 spiceprefix=X}
N 1710 -270 1710 -300 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1690 -150 0 0 {name=MSW0 W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -150 0 0 {name=l69 lab=B0}
C {devices/lab_pin.sym} 1710 -150 0 1 {name=l70 lab=VSS}
N 1710 -210 1710 -180 {lab=SW0P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1710 -60 2 0 {name=CB0N model=cap_mim_m3_1 W=5.25 L=5.25 MF=1 spiceprefix=X}
N 1710 -120 1710 -90 {lab=SW0N}
N 1710 -30 1710 100 {lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 1770 -240 2 0 {name=RB0P W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1770 -270 0 1 {name=l71 lab=B0_B}
C {devices/lab_pin.sym} 1790 -240 0 1 {name=l72 lab=VSS}
C {devices/lab_wire.sym} 1710 -210 0 0 {name=l73 lab=SW0P}
C {devices/lab_wire.sym} 1710 -90 0 0 {name=l74 lab=SW0N}
N 1770 -210 1710 -210 {lab=SW0P}
C {sky130_fd_pr/res_high_po.sym} 1770 -60 0 0 {name=RB0N W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l75 lab=B0_B}
C {devices/lab_pin.sym} 1750 -60 0 0 {name=l76 lab=VSS}
N 1770 -90 1710 -90 {lab=SW0N}
C {sky130_fd_pr/pfet_01v8.sym} 1710 220 0 0 {name=MINV0P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1710 320 0 0 {name=MINV0N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1730 190 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1730 220 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1730 350 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1730 320 0 1 {name=l80 lab=VSS}
N 1690 220 1670 220 {lab=B0}
N 1670 220 1670 270 {lab=B0}
N 1670 270 1670 320 {lab=B0}
N 1670 320 1690 320 {lab=B0}
C {devices/lab_pin.sym} 1670 270 0 0 {name=l81 lab=B0}
N 1730 250 1730 270 {lab=B0_B}
N 1730 270 1730 290 {lab=B0_B}
C {devices/lab_pin.sym} 1730 270 0 1 {name=l82 lab=B0_B}
T {the inverters only bias the open plates} 1110 380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1830 -240 0 0 {name=CWP m=1 value=20f}
N 1830 -270 1830 -300 {lab=OUTP}
C {devices/lab_pin.sym} 1830 -210 0 1 {name=l83 lab=VSS}
C {devices/capa.sym} 1830 160 0 0 {name=CWN m=1 value=20f}
N 1830 130 1830 100 {lab=OUTN}
C {devices/lab_pin.sym} 1830 190 0 1 {name=l84 lab=VSS}
T {wire estimate} 1850 -250 0 0 0.15 0.15 {}
T {wire estimate} 1850 150 0 0 0.15 0.15 {}
N 520 -300 980 -300 {lab=OUTP}
N 980 -300 1150 -300 {lab=OUTP}
N 1150 -300 1290 -300 {lab=OUTP}
N 1290 -300 1430 -300 {lab=OUTP}
N 1430 -300 1570 -300 {lab=OUTP}
N 1570 -300 1710 -300 {lab=OUTP}
N 1710 -300 1830 -300 {lab=OUTP}
N 1830 -300 1900 -300 {lab=OUTP}
N 780 100 980 100 {lab=OUTN}
N 980 100 1150 100 {lab=OUTN}
N 1150 100 1290 100 {lab=OUTN}
N 1290 100 1430 100 {lab=OUTN}
N 1430 100 1570 100 {lab=OUTN}
N 1570 100 1710 100 {lab=OUTN}
N 1710 100 1830 100 {lab=OUTN}
N 1830 100 1900 100 {lab=OUTN}
