v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -450 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -450 -140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -450 -80 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} -450 -20 0 0 {name=p4 lab=UPB}
C {devices/ipin.sym} -450 40 0 0 {name=p5 lab=DN}
C {devices/ipin.sym} -450 100 0 0 {name=p6 lab=DNB}
C {devices/iopin.sym} -450 160 0 0 {name=p7 lab=ICP_REF}
C {devices/ipin.sym} -450 220 0 0 {name=p8 lab=EN}
C {devices/iopin.sym} -450 280 0 0 {name=p9 lab=VCTRL}
C {devices/opin.sym} -450 340 0 0 {name=p10 lab=VBUF}
T {REFERENCE AND ENABLE} 0 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPREF W=4 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
N 20 30 20 50 {lab=ICP_REF}
C {devices/lab_pin.sym} 20 50 0 1 {name=l11 sig_type=std_logic lab=ICP_REF}
N -20 0 -40 0 {lab=ICP_REF}
C {devices/lab_pin.sym} -40 0 0 0 {name=l12 sig_type=std_logic lab=ICP_REF}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {holds 15 uA from cgm_bias, L=1 for flicker} -40 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPNREF W=4 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
N 340 30 340 50 {lab=NREF}
C {devices/lab_pin.sym} 340 50 0 1 {name=l15 sig_type=std_logic lab=NREF}
N 300 0 280 0 {lab=ICP_REF}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=ICP_REF}
N 340 -30 340 -50 {lab=VDD}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 340 0 360 0 {lab=VDD}
C {devices/lab_pin.sym} 360 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {1:1 copy feeds n reference} 280 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 230 0 0 {name=MNREF W=2.5 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 340 200 340 180 {lab=NREF}
C {devices/lab_pin.sym} 340 180 0 1 {name=l19 sig_type=std_logic lab=NREF}
N 300 230 280 230 {lab=NREF}
C {devices/lab_pin.sym} 280 230 0 0 {name=l20 sig_type=std_logic lab=NREF}
N 340 260 340 280 {lab=VSS}
C {devices/lab_pin.sym} 340 280 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 340 230 360 230 {lab=VSS}
C {devices/lab_pin.sym} 360 230 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {Vov about 0.1 V at 15 uA} 280 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPENB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 660 30 660 50 {lab=ENB}
C {devices/lab_pin.sym} 660 50 0 1 {name=l23 sig_type=std_logic lab=ENB}
N 620 0 600 0 {lab=EN}
C {devices/lab_pin.sym} 600 0 0 0 {name=l24 sig_type=std_logic lab=EN}
N 660 -30 660 -50 {lab=VDD}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 660 0 680 0 {lab=VDD}
C {devices/lab_pin.sym} 680 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {enable inverter, static} 600 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 230 0 0 {name=MNENB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 660 200 660 180 {lab=ENB}
C {devices/lab_pin.sym} 660 180 0 1 {name=l27 sig_type=std_logic lab=ENB}
N 620 230 600 230 {lab=EN}
C {devices/lab_pin.sym} 600 230 0 0 {name=l28 sig_type=std_logic lab=EN}
N 660 260 660 280 {lab=VSS}
C {devices/lab_pin.sym} 660 280 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 660 230 680 230 {lab=VSS}
C {devices/lab_pin.sym} 680 230 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {min, static} 600 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNGU W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 -30 980 -50 {lab=PGATE}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l31 sig_type=std_logic lab=PGATE}
N 940 0 920 0 {lab=EN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l32 sig_type=std_logic lab=EN}
N 980 30 980 50 {lab=ICP_REF}
C {devices/lab_pin.sym} 980 50 0 1 {name=l33 sig_type=std_logic lab=ICP_REF}
N 980 0 1000 0 {lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {gate line switch, no DC current} 920 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 230 0 0 {name=MPGU W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 980 260 980 280 {lab=PGATE}
C {devices/lab_pin.sym} 980 280 0 1 {name=l35 sig_type=std_logic lab=PGATE}
N 940 230 920 230 {lab=ENB}
C {devices/lab_pin.sym} 920 230 0 0 {name=l36 sig_type=std_logic lab=ENB}
N 980 200 980 180 {lab=ICP_REF}
C {devices/lab_pin.sym} 980 180 0 1 {name=l37 sig_type=std_logic lab=ICP_REF}
N 980 230 1000 230 {lab=VDD}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {p half of gate line switch} 920 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPOFF W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1300 30 1300 50 {lab=PGATE}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l39 sig_type=std_logic lab=PGATE}
N 1260 0 1240 0 {lab=EN}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l40 sig_type=std_logic lab=EN}
N 1300 -30 1300 -50 {lab=VDD}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1300 0 1320 0 {lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {turns the up source off} 1240 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNGD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 -30 1620 -50 {lab=NGATE}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l43 sig_type=std_logic lab=NGATE}
N 1580 0 1560 0 {lab=EN}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l44 sig_type=std_logic lab=EN}
N 1620 30 1620 50 {lab=NREF}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l45 sig_type=std_logic lab=NREF}
N 1620 0 1640 0 {lab=VSS}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {gate line switch} 1560 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 230 0 0 {name=MPGD W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1620 260 1620 280 {lab=NGATE}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l47 sig_type=std_logic lab=NGATE}
N 1580 230 1560 230 {lab=ENB}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l48 sig_type=std_logic lab=ENB}
N 1620 200 1620 180 {lab=NREF}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l49 sig_type=std_logic lab=NREF}
N 1620 230 1640 230 {lab=VDD}
C {devices/lab_pin.sym} 1640 230 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {p half of gate line switch} 1560 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 230 0 0 {name=MNOFF W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1940 200 1940 180 {lab=NGATE}
C {devices/lab_pin.sym} 1940 180 0 1 {name=l51 sig_type=std_logic lab=NGATE}
N 1900 230 1880 230 {lab=ENB}
C {devices/lab_pin.sym} 1880 230 0 0 {name=l52 sig_type=std_logic lab=ENB}
N 1940 260 1940 280 {lab=VSS}
C {devices/lab_pin.sym} 1940 280 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 1940 230 1960 230 {lab=VSS}
C {devices/lab_pin.sym} 1960 230 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {turns the down source off} 1880 292 0 0 0.22 0.22 {}
T {SOURCES AND STEERING} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 690 0 0 {name=MPUP W=4 L=1 nf=1 mult=43 model=pfet_01v8 spiceprefix=X}
N 20 720 20 740 {lab=SUP}
C {devices/lab_pin.sym} 20 740 0 1 {name=l55 sig_type=std_logic lab=SUP}
N -20 690 -40 690 {lab=PGATE}
C {devices/lab_pin.sym} -40 690 0 0 {name=l56 sig_type=std_logic lab=PGATE}
N 20 660 20 640 {lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 20 690 40 690 {lab=VDD}
C {devices/lab_pin.sym} 40 690 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {x10.75 of MPREF, 161 uA for 1.5 MHz at the window's lowest Kvco, Vov about 0.2 V} -40 752 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 920 0 0 {name=MPSW W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 340 950 340 970 {lab=VCTRL}
C {devices/lab_pin.sym} 340 970 0 1 {name=l59 sig_type=std_logic lab=VCTRL}
N 300 920 280 920 {lab=UPB}
C {devices/lab_pin.sym} 280 920 0 0 {name=l60 sig_type=std_logic lab=UPB}
N 340 890 340 870 {lab=SUP}
C {devices/lab_pin.sym} 340 870 0 1 {name=l61 sig_type=std_logic lab=SUP}
N 340 920 360 920 {lab=VDD}
C {devices/lab_pin.sym} 360 920 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {0.1 V drop at VCTRL 1.35 V} 280 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 920 0 0 {name=MPDUM W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 660 950 660 970 {lab=VBUF}
C {devices/lab_pin.sym} 660 970 0 1 {name=l63 sig_type=std_logic lab=VBUF}
N 620 920 600 920 {lab=UP}
C {devices/lab_pin.sym} 600 920 0 0 {name=l64 sig_type=std_logic lab=UP}
N 660 890 660 870 {lab=SUP}
C {devices/lab_pin.sym} 660 870 0 1 {name=l65 sig_type=std_logic lab=SUP}
N 660 920 680 920 {lab=VDD}
C {devices/lab_pin.sym} 680 920 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {matches MPSW} 600 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1150 0 0 {name=MNSW W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 340 1120 340 1100 {lab=VCTRL}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l67 sig_type=std_logic lab=VCTRL}
N 300 1150 280 1150 {lab=DN}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l68 sig_type=std_logic lab=DN}
N 340 1180 340 1200 {lab=SDN}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l69 sig_type=std_logic lab=SDN}
N 340 1150 360 1150 {lab=VSS}
C {devices/lab_pin.sym} 360 1150 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {56 mV drop at VCTRL 0.35 V} 280 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1150 0 0 {name=MNDUM W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 660 1120 660 1100 {lab=VBUF}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l71 sig_type=std_logic lab=VBUF}
N 620 1150 600 1150 {lab=DNB}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l72 sig_type=std_logic lab=DNB}
N 660 1180 660 1200 {lab=SDN}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l73 sig_type=std_logic lab=SDN}
N 660 1150 680 1150 {lab=VSS}
C {devices/lab_pin.sym} 680 1150 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {matches MNSW} 600 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1380 0 0 {name=MNDN W=2.5 L=1 nf=1 mult=43 model=nfet_01v8 spiceprefix=X}
N 20 1350 20 1330 {lab=SDN}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l75 sig_type=std_logic lab=SDN}
N -20 1380 -40 1380 {lab=NGATE}
C {devices/lab_pin.sym} -40 1380 0 0 {name=l76 sig_type=std_logic lab=NGATE}
N 20 1410 20 1430 {lab=VSS}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 20 1380 40 1380 {lab=VSS}
C {devices/lab_pin.sym} 40 1380 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {x10.75 of MNREF, 161 uA} -40 1442 0 0 0.22 0.22 {}
C {devices/capa.sym} 960 920 0 0 {name=CVCTRL m=1 value=10f}
N 960 890 960 870 {lab=VCTRL}
C {devices/lab_pin.sym} 960 870 0 1 {name=l79 sig_type=std_logic lab=VCTRL}
N 960 950 960 970 {lab=VSS}
C {devices/lab_pin.sym} 960 970 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {wire estimate 10 fF} 920 982 0 0 0.22 0.22 {}
T {DUMMY BRANCH BUFFER} 1600 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 690 0 0 {name=MNB1 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 660 1620 640 {lab=FP1}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l81 sig_type=std_logic lab=FP1}
N 1580 690 1560 690 {lab=VBUF}
C {devices/lab_pin.sym} 1560 690 0 0 {name=l82 sig_type=std_logic lab=VBUF}
N 1620 720 1620 740 {lab=TN}
C {devices/lab_pin.sym} 1620 740 0 1 {name=l83 sig_type=std_logic lab=TN}
N 1620 690 1640 690 {lab=VSS}
C {devices/lab_pin.sym} 1640 690 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {n pair, upper range, weak inversion} 1560 752 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 690 0 0 {name=MNB2 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1940 660 1940 640 {lab=FP2}
C {devices/lab_pin.sym} 1940 640 0 1 {name=l85 sig_type=std_logic lab=FP2}
N 1900 690 1880 690 {lab=VCTRL}
C {devices/lab_pin.sym} 1880 690 0 0 {name=l86 sig_type=std_logic lab=VCTRL}
N 1940 720 1940 740 {lab=TN}
C {devices/lab_pin.sym} 1940 740 0 1 {name=l87 sig_type=std_logic lab=TN}
N 1940 690 1960 690 {lab=VSS}
C {devices/lab_pin.sym} 1960 690 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {matches MNB1} 1880 752 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 920 0 0 {name=MNTAIL W=2.5 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 1620 890 1620 870 {lab=TN}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l89 sig_type=std_logic lab=TN}
N 1580 920 1560 920 {lab=NREF}
C {devices/lab_pin.sym} 1560 920 0 0 {name=l90 sig_type=std_logic lab=NREF}
N 1620 950 1620 970 {lab=VSS}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 1620 920 1640 920 {lab=VSS}
C {devices/lab_pin.sym} 1640 920 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {8 units, 30 uA} 1560 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 690 0 0 {name=MPB1 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2260 720 2260 740 {lab=FN1}
C {devices/lab_pin.sym} 2260 740 0 1 {name=l93 sig_type=std_logic lab=FN1}
N 2220 690 2200 690 {lab=VBUF}
C {devices/lab_pin.sym} 2200 690 0 0 {name=l94 sig_type=std_logic lab=VBUF}
N 2260 660 2260 640 {lab=TP}
C {devices/lab_pin.sym} 2260 640 0 1 {name=l95 sig_type=std_logic lab=TP}
N 2260 690 2280 690 {lab=TP}
C {devices/lab_pin.sym} 2280 690 0 1 {name=l96 sig_type=std_logic lab=TP}
T {p pair, lower range, own well, low Vt} 2200 752 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 690 0 0 {name=MPB2 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2580 720 2580 740 {lab=FN2}
C {devices/lab_pin.sym} 2580 740 0 1 {name=l97 sig_type=std_logic lab=FN2}
N 2540 690 2520 690 {lab=VCTRL}
C {devices/lab_pin.sym} 2520 690 0 0 {name=l98 sig_type=std_logic lab=VCTRL}
N 2580 660 2580 640 {lab=TP}
C {devices/lab_pin.sym} 2580 640 0 1 {name=l99 sig_type=std_logic lab=TP}
N 2580 690 2600 690 {lab=TP}
C {devices/lab_pin.sym} 2600 690 0 1 {name=l100 sig_type=std_logic lab=TP}
T {matches MPB1} 2520 752 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 460 0 0 {name=MPTAIL W=4 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
N 2260 490 2260 510 {lab=TP}
C {devices/lab_pin.sym} 2260 510 0 1 {name=l101 sig_type=std_logic lab=TP}
N 2220 460 2200 460 {lab=ICP_REF}
C {devices/lab_pin.sym} 2200 460 0 0 {name=l102 sig_type=std_logic lab=ICP_REF}
N 2260 430 2260 410 {lab=VDD}
C {devices/lab_pin.sym} 2260 410 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 2260 460 2280 460 {lab=VDD}
C {devices/lab_pin.sym} 2280 460 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {8 units, 30 uA} 2200 522 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 460 0 0 {name=MPF1 W=4 L=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
N 2900 490 2900 510 {lab=FP1}
C {devices/lab_pin.sym} 2900 510 0 1 {name=l105 sig_type=std_logic lab=FP1}
N 2860 460 2840 460 {lab=ICP_REF}
C {devices/lab_pin.sym} 2840 460 0 0 {name=l106 sig_type=std_logic lab=ICP_REF}
N 2900 430 2900 410 {lab=VDD}
C {devices/lab_pin.sym} 2900 410 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 2900 460 2920 460 {lab=VDD}
C {devices/lab_pin.sym} 2920 460 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {12 units, 45 uA, above the n tail} 2840 522 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 460 0 0 {name=MPF2 W=4 L=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
N 3220 490 3220 510 {lab=FP2}
C {devices/lab_pin.sym} 3220 510 0 1 {name=l109 sig_type=std_logic lab=FP2}
N 3180 460 3160 460 {lab=ICP_REF}
C {devices/lab_pin.sym} 3160 460 0 0 {name=l110 sig_type=std_logic lab=ICP_REF}
N 3220 430 3220 410 {lab=VDD}
C {devices/lab_pin.sym} 3220 410 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 3220 460 3240 460 {lab=VDD}
C {devices/lab_pin.sym} 3240 460 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {matches MPF1} 3160 522 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 690 0 0 {name=MPC1 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2900 720 2900 740 {lab=O1}
C {devices/lab_pin.sym} 2900 740 0 1 {name=l113 sig_type=std_logic lab=O1}
N 2860 690 2840 690 {lab=VCP}
C {devices/lab_pin.sym} 2840 690 0 0 {name=l114 sig_type=std_logic lab=VCP}
N 2900 660 2900 640 {lab=FP1}
C {devices/lab_pin.sym} 2900 640 0 1 {name=l115 sig_type=std_logic lab=FP1}
N 2900 690 2920 690 {lab=VDD}
C {devices/lab_pin.sym} 2920 690 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {cascode, short L for low Vt} 2840 752 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 690 0 0 {name=MPC2 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3220 720 3220 740 {lab=O2}
C {devices/lab_pin.sym} 3220 740 0 1 {name=l117 sig_type=std_logic lab=O2}
N 3180 690 3160 690 {lab=VCP}
C {devices/lab_pin.sym} 3160 690 0 0 {name=l118 sig_type=std_logic lab=VCP}
N 3220 660 3220 640 {lab=FP2}
C {devices/lab_pin.sym} 3220 640 0 1 {name=l119 sig_type=std_logic lab=FP2}
N 3220 690 3240 690 {lab=VDD}
C {devices/lab_pin.sym} 3240 690 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {matches MPC1} 3160 752 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 920 0 0 {name=MNC1 W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2900 890 2900 870 {lab=O1}
C {devices/lab_pin.sym} 2900 870 0 1 {name=l121 sig_type=std_logic lab=O1}
N 2860 920 2840 920 {lab=VCN}
C {devices/lab_pin.sym} 2840 920 0 0 {name=l122 sig_type=std_logic lab=VCN}
N 2900 950 2900 970 {lab=FN1}
C {devices/lab_pin.sym} 2900 970 0 1 {name=l123 sig_type=std_logic lab=FN1}
N 2900 920 2920 920 {lab=VSS}
C {devices/lab_pin.sym} 2920 920 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {cascode, L=0.5 for gain} 2840 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 920 0 0 {name=MNC2 W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3220 890 3220 870 {lab=O2}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l125 sig_type=std_logic lab=O2}
N 3180 920 3160 920 {lab=VCN}
C {devices/lab_pin.sym} 3160 920 0 0 {name=l126 sig_type=std_logic lab=VCN}
N 3220 950 3220 970 {lab=FN2}
C {devices/lab_pin.sym} 3220 970 0 1 {name=l127 sig_type=std_logic lab=FN2}
N 3220 920 3240 920 {lab=VSS}
C {devices/lab_pin.sym} 3240 920 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {matches MNC1} 3160 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1150 0 0 {name=MNM1 W=2.5 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 2900 1120 2900 1100 {lab=FN1}
C {devices/lab_pin.sym} 2900 1100 0 1 {name=l129 sig_type=std_logic lab=FN1}
N 2860 1150 2840 1150 {lab=O1}
C {devices/lab_pin.sym} 2840 1150 0 0 {name=l130 sig_type=std_logic lab=O1}
N 2900 1180 2900 1200 {lab=VSS}
C {devices/lab_pin.sym} 2900 1200 0 1 {name=l131 sig_type=std_logic lab=VSS}
N 2900 1150 2920 1150 {lab=VSS}
C {devices/lab_pin.sym} 2920 1150 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {mirror load, L=1 as the references} 2840 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1150 0 0 {name=MNM2 W=2.5 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 3220 1120 3220 1100 {lab=FN2}
C {devices/lab_pin.sym} 3220 1100 0 1 {name=l133 sig_type=std_logic lab=FN2}
N 3180 1150 3160 1150 {lab=O1}
C {devices/lab_pin.sym} 3160 1150 0 0 {name=l134 sig_type=std_logic lab=O1}
N 3220 1180 3220 1200 {lab=VSS}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l135 sig_type=std_logic lab=VSS}
N 3220 1150 3240 1150 {lab=VSS}
C {devices/lab_pin.sym} 3240 1150 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {matches MNM1} 3160 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 460 0 0 {name=MPBN W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3540 490 3540 510 {lab=VCN}
C {devices/lab_pin.sym} 3540 510 0 1 {name=l137 sig_type=std_logic lab=VCN}
N 3500 460 3480 460 {lab=ICP_REF}
C {devices/lab_pin.sym} 3480 460 0 0 {name=l138 sig_type=std_logic lab=ICP_REF}
N 3540 430 3540 410 {lab=VDD}
C {devices/lab_pin.sym} 3540 410 0 1 {name=l139 sig_type=std_logic lab=VDD}
N 3540 460 3560 460 {lab=VDD}
C {devices/lab_pin.sym} 3560 460 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {one unit, 3.75 uA} 3480 522 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 690 0 0 {name=MNBN W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3540 660 3540 640 {lab=VCN}
C {devices/lab_pin.sym} 3540 640 0 1 {name=l141 sig_type=std_logic lab=VCN}
N 3500 690 3480 690 {lab=VCN}
C {devices/lab_pin.sym} 3480 690 0 0 {name=l142 sig_type=std_logic lab=VCN}
N 3540 720 3540 740 {lab=VSS}
C {devices/lab_pin.sym} 3540 740 0 1 {name=l143 sig_type=std_logic lab=VSS}
N 3540 690 3560 690 {lab=VSS}
C {devices/lab_pin.sym} 3560 690 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {sets VCN near 0.93 V} 3480 752 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 690 0 0 {name=MNBP W=2.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3860 660 3860 640 {lab=VCP}
C {devices/lab_pin.sym} 3860 640 0 1 {name=l145 sig_type=std_logic lab=VCP}
N 3820 690 3800 690 {lab=NREF}
C {devices/lab_pin.sym} 3800 690 0 0 {name=l146 sig_type=std_logic lab=NREF}
N 3860 720 3860 740 {lab=VSS}
C {devices/lab_pin.sym} 3860 740 0 1 {name=l147 sig_type=std_logic lab=VSS}
N 3860 690 3880 690 {lab=VSS}
C {devices/lab_pin.sym} 3880 690 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {one unit, 3.75 uA} 3800 752 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 460 0 0 {name=MPBP W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3860 490 3860 510 {lab=VCP}
C {devices/lab_pin.sym} 3860 510 0 1 {name=l149 sig_type=std_logic lab=VCP}
N 3820 460 3800 460 {lab=VCP}
C {devices/lab_pin.sym} 3800 460 0 0 {name=l150 sig_type=std_logic lab=VCP}
N 3860 430 3860 410 {lab=VDD}
C {devices/lab_pin.sym} 3860 410 0 1 {name=l151 sig_type=std_logic lab=VDD}
N 3860 460 3880 460 {lab=VDD}
C {devices/lab_pin.sym} 3880 460 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {sets VCP near 0.53 V} 3800 522 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 460 0 0 {name=MPO W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4180 490 4180 510 {lab=VBUF}
C {devices/lab_pin.sym} 4180 510 0 1 {name=l153 sig_type=std_logic lab=VBUF}
N 4140 460 4120 460 {lab=O2}
C {devices/lab_pin.sym} 4120 460 0 0 {name=l154 sig_type=std_logic lab=O2}
N 4180 430 4180 410 {lab=VDD}
C {devices/lab_pin.sym} 4180 410 0 1 {name=l155 sig_type=std_logic lab=VDD}
N 4180 460 4200 460 {lab=VDD}
C {devices/lab_pin.sym} 4200 460 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {output, Vov about 0.2 V at 180 uA} 4120 522 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 690 0 0 {name=MNO W=2.5 L=1 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
N 4180 660 4180 640 {lab=VBUF}
C {devices/lab_pin.sym} 4180 640 0 1 {name=l157 sig_type=std_logic lab=VBUF}
N 4140 690 4120 690 {lab=NREF}
C {devices/lab_pin.sym} 4120 690 0 0 {name=l158 sig_type=std_logic lab=NREF}
N 4180 720 4180 740 {lab=VSS}
C {devices/lab_pin.sym} 4180 740 0 1 {name=l159 sig_type=std_logic lab=VSS}
N 4180 690 4200 690 {lab=VSS}
C {devices/lab_pin.sym} 4200 690 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {48 units, 180 uA, sinks the full Icp} 4120 752 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 920 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 3840 890 3840 870 {lab=O2}
C {devices/lab_pin.sym} 3840 870 0 1 {name=l161 sig_type=std_logic lab=O2}
N 3840 950 3840 970 {lab=VBUF}
C {devices/lab_pin.sym} 3840 970 0 1 {name=l162 sig_type=std_logic lab=VBUF}
T {Miller, 1 pF, 0.15 dB peaking} 3800 982 0 0 0.22 0.22 {}
C {devices/capa.sym} 4160 920 0 0 {name=CVBUF m=1 value=20f}
N 4160 890 4160 870 {lab=VBUF}
C {devices/lab_pin.sym} 4160 870 0 1 {name=l163 sig_type=std_logic lab=VBUF}
N 4160 950 4160 970 {lab=VSS}
C {devices/lab_pin.sym} 4160 970 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {wire estimate 20 fF to comparators} 4120 982 0 0 0.22 0.22 {}
