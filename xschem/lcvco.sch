v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=VCTRL}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=B4}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=B3}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=B2}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=B1}
C {devices/ipin.sym} -600 -320 0 0 {name=p8 lab=B0}
C {devices/iopin.sym} -600 -280 0 0 {name=p9 lab=ITAIL_REF}
C {devices/iopin.sym} -600 -240 0 0 {name=p10 lab=OUTP}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=OUTN}
C {devices/iopin.sym} -600 -160 0 0 {name=p12 lab=CT}
T {TAIL} -300 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=MREF W=10 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -630 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l14 lab=ITAIL_REF}
C {devices/lab_pin.sym} -280 -570 0 1 {name=l15 lab=ITAIL_REF}
C {devices/lab_pin.sym} -280 -600 0 1 {name=l16 lab=VDD}
T {100 uA diode, L 1 for flicker} -255 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MTAIL W=10 L=1 nf=1 mult=280 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l18 lab=ITAIL_REF}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l19 lab=CT}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l20 lab=VDD}
T {x70 of MREF, 7 mA flat, start-up gain 2.5 at ss_hot} 45 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=CREF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l22 lab=ITAIL_REF}
T {0.8 pF, filters the tail gate} 345 -620 0 0 0.15 0.15 {}
T {CROSS-COUPLED PAIR} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MPAIRP W=5 L=0.25 nf=1 mult=112 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l24 lab=OUTN}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l25 lab=PAIRSRC}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l26 lab=VSS}
T {gm 35 mS at 2 mA, Vov near 0.05 V for start-up, L 0.25 for low gds} -255 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MPAIRN W=5 L=0.25 nf=1 mult=112 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l28 lab=OUTP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l29 lab=PAIRSRC}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l30 lab=VSS}
T {matches MPAIRP} 45 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -300 -150 0 0 {name=RLIFT W=34 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -180 0 1 {name=l31 lab=PAIRSRC}
C {devices/lab_pin.sym} -300 -120 0 1 {name=l32 lab=VSS}
T {59 ohm, 0.4 V at 7 mA} -255 -170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=CLIFT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l34 lab=PAIRSRC}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l35 lab=VSS}
T {2 pF, shorts the 8 GHz ripple} 45 -170 0 0 0.15 0.15 {}
T {RLIFT raises the tank common mode by about 0.4 V, so the varactor's steep slope} -300 -60 0 0 0.15 0.15 {}
T {lands near VCTRL 0.8 V. With the sources at VSS it sat near VCTRL 0.45 V} -300 -40 0 0 0.15 0.15 {}
T {VARACTORS} 300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MVARP W=15 L=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l39 lab=VCTRL}
T {Kvco 180 to 240 MHz/V over VCTRL 0.55 to 1.05 V} 345 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MVARN W=15 L=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l43 lab=VCTRL}
T {matches MVARP} 645 -320 0 0 0.15 0.15 {}
T {Source and drain sit at VSS, so the channel never inverts and C falls steadily} 300 -220 0 0 0.15 0.15 {}
T {as VCTRL raises the well} 300 -200 0 0 0.15 0.15 {}
T {FIXED TANK CAPACITANCE} 900 -420 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 -300 0 0 {name=CWP m=1 value=20f}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l46 lab=OUTP}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l47 lab=VSS}
T {wire estimate 20 fF} 1245 -320 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 -300 0 0 {name=CWN m=1 value=20f}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l48 lab=OUTN}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l49 lab=VSS}
T {wire estimate 20 fF} 1545 -320 0 0 0.15 0.15 {}
T {SWITCHED MIM BANK} -300 200 0 0 0.3 0.3 {}
T {BIT 0, WEIGHT 1} 1380 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 300 0 0 {name=CB0P model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l50 lab=OUTP}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l51 lab=SW0P}
T {unit 50 fF, step near 23 MHz at 4 GHz} 1425 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 400 0 0 {name=CB0N model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l52 lab=OUTN}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l53 lab=SW0N}
T {matches CB0P} 1425 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 520 0 0 {name=MSW0 W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 490 0 1 {name=l54 lab=SW0P}
C {devices/lab_pin.sym} 1360 520 0 0 {name=l55 lab=B0}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l56 lab=SW0N}
C {devices/lab_pin.sym} 1400 520 0 1 {name=l57 lab=VSS}
T {unit switch, Ron 37 ohm for code 31 loss} 1425 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1380 640 0 0 {name=RB0P W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 610 0 1 {name=l58 lab=SW0P}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l59 lab=B0_B}
T {50 kohm per unit, high against the open plate} 1425 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1360 640 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1380 740 0 0 {name=RB0N W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 710 0 1 {name=l61 lab=SW0N}
C {devices/lab_pin.sym} 1380 770 0 1 {name=l62 lab=B0_B}
T {matches RB0P} 1425 720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1360 740 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 860 0 0 {name=MINV0P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1360 860 0 0 {name=l65 lab=B0}
C {devices/lab_pin.sym} 1400 890 0 1 {name=l66 lab=B0_B}
C {devices/lab_pin.sym} 1400 860 0 1 {name=l67 lab=VDD}
T {drives the plate bias only} 1425 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 960 0 0 {name=MINV0N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l68 lab=B0_B}
C {devices/lab_pin.sym} 1360 960 0 0 {name=l69 lab=B0}
C {devices/lab_pin.sym} 1400 990 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1400 960 0 1 {name=l71 lab=VSS}
T {drives the plate bias only} 1425 940 0 0 0.15 0.15 {}
T {BIT 1, WEIGHT 2} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 0 0 {name=CB1P model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 270 0 1 {name=l72 lab=OUTP}
C {devices/lab_pin.sym} 960 330 0 1 {name=l73 lab=SW1P}
T {2 units} 1005 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=CB1N model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 1 {name=l74 lab=OUTN}
C {devices/lab_pin.sym} 960 430 0 1 {name=l75 lab=SW1N}
T {matches CB1P} 1005 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=MSW1 W=24 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 490 0 1 {name=l76 lab=SW1P}
C {devices/lab_pin.sym} 940 520 0 0 {name=l77 lab=B1}
C {devices/lab_pin.sym} 980 550 0 1 {name=l78 lab=SW1N}
C {devices/lab_pin.sym} 980 520 0 1 {name=l79 lab=VSS}
T {2 units} 1005 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 640 0 0 {name=RB1P W=0.35 L=54 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 960 610 0 1 {name=l80 lab=SW1P}
C {devices/lab_pin.sym} 960 670 0 1 {name=l81 lab=B1_B}
T {2 units} 1005 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 940 640 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 740 0 0 {name=RB1N W=0.35 L=54 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 960 710 0 1 {name=l83 lab=SW1N}
C {devices/lab_pin.sym} 960 770 0 1 {name=l84 lab=B1_B}
T {matches RB1P} 1005 720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 940 740 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 860 0 0 {name=MINV1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 830 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 940 860 0 0 {name=l87 lab=B1}
C {devices/lab_pin.sym} 980 890 0 1 {name=l88 lab=B1_B}
C {devices/lab_pin.sym} 980 860 0 1 {name=l89 lab=VDD}
T {drives the plate bias only} 1005 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=MINV1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 930 0 1 {name=l90 lab=B1_B}
C {devices/lab_pin.sym} 940 960 0 0 {name=l91 lab=B1}
C {devices/lab_pin.sym} 980 990 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 980 960 0 1 {name=l93 lab=VSS}
T {drives the plate bias only} 1005 940 0 0 0.15 0.15 {}
T {BIT 2, WEIGHT 4} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 300 0 0 {name=CB2P model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l94 lab=OUTP}
C {devices/lab_pin.sym} 540 330 0 1 {name=l95 lab=SW2P}
T {4 units} 585 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 400 0 0 {name=CB2N model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l96 lab=OUTN}
C {devices/lab_pin.sym} 540 430 0 1 {name=l97 lab=SW2N}
T {matches CB2P} 585 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 520 0 0 {name=MSW2 W=24 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 1 {name=l98 lab=SW2P}
C {devices/lab_pin.sym} 520 520 0 0 {name=l99 lab=B2}
C {devices/lab_pin.sym} 560 550 0 1 {name=l100 lab=SW2N}
C {devices/lab_pin.sym} 560 520 0 1 {name=l101 lab=VSS}
T {4 units} 585 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 540 640 0 0 {name=RB2P W=0.35 L=54 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 540 610 0 1 {name=l102 lab=SW2P}
C {devices/lab_pin.sym} 540 670 0 1 {name=l103 lab=B2_B}
T {4 units} 585 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 640 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 740 0 0 {name=RB2N W=0.35 L=54 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 540 710 0 1 {name=l105 lab=SW2N}
C {devices/lab_pin.sym} 540 770 0 1 {name=l106 lab=B2_B}
T {matches RB2P} 585 720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 740 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 540 860 0 0 {name=MINV2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 830 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 520 860 0 0 {name=l109 lab=B2}
C {devices/lab_pin.sym} 560 890 0 1 {name=l110 lab=B2_B}
C {devices/lab_pin.sym} 560 860 0 1 {name=l111 lab=VDD}
T {drives the plate bias only} 585 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 960 0 0 {name=MINV2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 930 0 1 {name=l112 lab=B2_B}
C {devices/lab_pin.sym} 520 960 0 0 {name=l113 lab=B2}
C {devices/lab_pin.sym} 560 990 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 560 960 0 1 {name=l115 lab=VSS}
T {drives the plate bias only} 585 940 0 0 0.15 0.15 {}
T {BIT 3, WEIGHT 8} 120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 300 0 0 {name=CB3P model=cap_mim_m3_1 W=5 L=5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l116 lab=OUTP}
C {devices/lab_pin.sym} 120 330 0 1 {name=l117 lab=SW3P}
T {8 units} 165 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 400 0 0 {name=CB3N model=cap_mim_m3_1 W=5 L=5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l118 lab=OUTN}
C {devices/lab_pin.sym} 120 430 0 1 {name=l119 lab=SW3N}
T {matches CB3P} 165 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 520 0 0 {name=MSW3 W=24 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 490 0 1 {name=l120 lab=SW3P}
C {devices/lab_pin.sym} 100 520 0 0 {name=l121 lab=B3}
C {devices/lab_pin.sym} 140 550 0 1 {name=l122 lab=SW3N}
C {devices/lab_pin.sym} 140 520 0 1 {name=l123 lab=VSS}
T {8 units} 165 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 120 640 0 0 {name=RB3P W=0.35 L=54 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 120 610 0 1 {name=l124 lab=SW3P}
C {devices/lab_pin.sym} 120 670 0 1 {name=l125 lab=B3_B}
T {8 units} 165 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 100 640 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 740 0 0 {name=RB3N W=0.35 L=54 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 120 710 0 1 {name=l127 lab=SW3N}
C {devices/lab_pin.sym} 120 770 0 1 {name=l128 lab=B3_B}
T {matches RB3P} 165 720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 100 740 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 860 0 0 {name=MINV3P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 830 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 100 860 0 0 {name=l131 lab=B3}
C {devices/lab_pin.sym} 140 890 0 1 {name=l132 lab=B3_B}
C {devices/lab_pin.sym} 140 860 0 1 {name=l133 lab=VDD}
T {drives the plate bias only} 165 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 960 0 0 {name=MINV3N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 930 0 1 {name=l134 lab=B3_B}
C {devices/lab_pin.sym} 100 960 0 0 {name=l135 lab=B3}
C {devices/lab_pin.sym} 140 990 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 140 960 0 1 {name=l137 lab=VSS}
T {drives the plate bias only} 165 940 0 0 0.15 0.15 {}
T {BIT 4, WEIGHT 16} -300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 300 0 0 {name=CB4P model=cap_mim_m3_1 W=5 L=5 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} -300 270 0 1 {name=l138 lab=OUTP}
C {devices/lab_pin.sym} -300 330 0 1 {name=l139 lab=SW4P}
T {16 units} -255 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 400 0 0 {name=CB4N model=cap_mim_m3_1 W=5 L=5 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} -300 370 0 1 {name=l140 lab=OUTN}
C {devices/lab_pin.sym} -300 430 0 1 {name=l141 lab=SW4N}
T {matches CB4P} -255 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 520 0 0 {name=MSW4 W=24 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 490 0 1 {name=l142 lab=SW4P}
C {devices/lab_pin.sym} -320 520 0 0 {name=l143 lab=B4}
C {devices/lab_pin.sym} -280 550 0 1 {name=l144 lab=SW4N}
C {devices/lab_pin.sym} -280 520 0 1 {name=l145 lab=VSS}
T {16 units} -255 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -300 640 0 0 {name=RB4P W=0.35 L=54 model=res_high_po spiceprefix=X mult=16}
C {devices/lab_pin.sym} -300 610 0 1 {name=l146 lab=SW4P}
C {devices/lab_pin.sym} -300 670 0 1 {name=l147 lab=B4_B}
T {16 units} -255 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -320 640 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 740 0 0 {name=RB4N W=0.35 L=54 model=res_high_po spiceprefix=X mult=16}
C {devices/lab_pin.sym} -300 710 0 1 {name=l149 lab=SW4N}
C {devices/lab_pin.sym} -300 770 0 1 {name=l150 lab=B4_B}
T {matches RB4P} -255 720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -320 740 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 860 0 0 {name=MINV4P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 830 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} -320 860 0 0 {name=l153 lab=B4}
C {devices/lab_pin.sym} -280 890 0 1 {name=l154 lab=B4_B}
C {devices/lab_pin.sym} -280 860 0 1 {name=l155 lab=VDD}
T {drives the plate bias only} -255 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 960 0 0 {name=MINV4N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 930 0 1 {name=l156 lab=B4_B}
C {devices/lab_pin.sym} -320 960 0 0 {name=l157 lab=B4}
C {devices/lab_pin.sym} -280 990 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} -280 960 0 1 {name=l159 lab=VSS}
T {drives the plate bias only} -255 940 0 0 0.15 0.15 {}
T {Bit k is 2^k copies of one unit (two MIM, a switch, two bias resistors), so the weights stay} -300 1060 0 0 0.15 0.15 {}
T {binary. The plates are biased through poly from the inverted bit. A pfet pull-up would put its} -300 1080 0 0 0.15 0.15 {}
T {channel capacitance on the open plate and make the low bits light} -300 1100 0 0 0.15 0.15 {}
