v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -400 -20 0 0 {name=p4 lab=FB}
C {devices/opin.sym} -400 40 0 0 {name=p5 lab=UP}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=UPB}
C {devices/opin.sym} -400 160 0 0 {name=p7 lab=DN}
C {devices/opin.sym} -400 220 0 0 {name=p8 lab=DNB}
T {REF FLIP-FLOP} 0 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1U W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 30 20 50 {lab=SU}
C {devices/lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=SU}
N -20 0 -40 0 {lab=RST}
C {devices/lab_pin.sym} -40 0 0 0 {name=l10 sig_type=std_logic lab=RST}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {precharge, not timing critical} -40 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 230 0 0 {name=MP2U W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 260 20 280 {lab=AU}
C {devices/lab_pin.sym} 20 280 0 1 {name=l13 sig_type=std_logic lab=AU}
N -20 230 -40 230 {lab=REF}
C {devices/lab_pin.sym} -40 230 0 0 {name=l14 sig_type=std_logic lab=REF}
N 20 200 20 180 {lab=SU}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 sig_type=std_logic lab=SU}
N 20 230 40 230 {lab=VDD}
C {devices/lab_pin.sym} 40 230 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {precharge, as MP1} -40 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MN1U W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 430 20 410 {lab=AU}
C {devices/lab_pin.sym} 20 410 0 1 {name=l17 sig_type=std_logic lab=AU}
N -20 460 -40 460 {lab=RST}
C {devices/lab_pin.sym} -40 460 0 0 {name=l18 sig_type=std_logic lab=RST}
N 20 490 20 510 {lab=VSS}
C {devices/lab_pin.sym} 20 510 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 20 460 40 460 {lab=VSS}
C {devices/lab_pin.sym} 40 460 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {clears A fast on reset} -40 522 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP3U W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 30 320 50 {lab=YBU}
C {devices/lab_pin.sym} 320 50 0 1 {name=l21 sig_type=std_logic lab=YBU}
N 280 0 260 0 {lab=AU}
C {devices/lab_pin.sym} 260 0 0 0 {name=l22 sig_type=std_logic lab=AU}
N 320 -30 320 -50 {lab=VDD}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 320 0 340 0 {lab=VDD}
C {devices/lab_pin.sym} 340 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {restores YB on reset} 260 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 230 0 0 {name=MN2U W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 200 320 180 {lab=YBU}
C {devices/lab_pin.sym} 320 180 0 1 {name=l25 sig_type=std_logic lab=YBU}
N 280 230 260 230 {lab=REF}
C {devices/lab_pin.sym} 260 230 0 0 {name=l26 sig_type=std_logic lab=REF}
N 320 260 320 280 {lab=XU}
C {devices/lab_pin.sym} 320 280 0 1 {name=l27 sig_type=std_logic lab=XU}
N 320 230 340 230 {lab=VSS}
C {devices/lab_pin.sym} 340 230 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {stacked pull-down, fast clock edge} 260 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=MN3U W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 430 320 410 {lab=XU}
C {devices/lab_pin.sym} 320 410 0 1 {name=l29 sig_type=std_logic lab=XU}
N 280 460 260 460 {lab=AU}
C {devices/lab_pin.sym} 260 460 0 0 {name=l30 sig_type=std_logic lab=AU}
N 320 490 320 510 {lab=VSS}
C {devices/lab_pin.sym} 320 510 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 320 460 340 460 {lab=VSS}
C {devices/lab_pin.sym} 340 460 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {same W as MN2} 260 522 0 0 0.22 0.22 {}
T {SPLIT AND OUTPUT} 600 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPAU W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 30 620 50 {lab=UPI}
C {devices/lab_pin.sym} 620 50 0 1 {name=l33 sig_type=std_logic lab=UPI}
N 580 0 560 0 {lab=YBU}
C {devices/lab_pin.sym} 560 0 0 0 {name=l34 sig_type=std_logic lab=YBU}
N 620 -30 620 -50 {lab=VDD}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 620 0 640 0 {lab=VDD}
C {devices/lab_pin.sym} 640 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {true phase, drives one output} 560 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 230 0 0 {name=MNAU W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 200 620 180 {lab=UPI}
C {devices/lab_pin.sym} 620 180 0 1 {name=l37 sig_type=std_logic lab=UPI}
N 580 230 560 230 {lab=YBU}
C {devices/lab_pin.sym} 560 230 0 0 {name=l38 sig_type=std_logic lab=YBU}
N 620 260 620 280 {lab=VSS}
C {devices/lab_pin.sym} 620 280 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 620 230 640 230 {lab=VSS}
C {devices/lab_pin.sym} 640 230 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {half of p, mobility ratio} 560 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNTU W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 -30 920 -50 {lab=UPT}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l41 sig_type=std_logic lab=UPT}
N 880 0 860 0 {lab=VDD}
C {devices/lab_pin.sym} 860 0 0 0 {name=l42 sig_type=std_logic lab=VDD}
N 920 30 920 50 {lab=YBU}
C {devices/lab_pin.sym} 920 50 0 1 {name=l43 sig_type=std_logic lab=YBU}
N 920 0 940 0 {lab=VSS}
C {devices/lab_pin.sym} 940 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {pass gate matches inverter delay} 860 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 230 0 0 {name=MPTU W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 260 920 280 {lab=UPT}
C {devices/lab_pin.sym} 920 280 0 1 {name=l45 sig_type=std_logic lab=UPT}
N 880 230 860 230 {lab=VSS}
C {devices/lab_pin.sym} 860 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
N 920 200 920 180 {lab=YBU}
C {devices/lab_pin.sym} 920 180 0 1 {name=l47 sig_type=std_logic lab=YBU}
N 920 230 940 230 {lab=VDD}
C {devices/lab_pin.sym} 940 230 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {2x n side} 860 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPOU W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1220 30 1220 50 {lab=UP}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l49 sig_type=std_logic lab=UP}
N 1180 0 1160 0 {lab=UPT}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l50 sig_type=std_logic lab=UPT}
N 1220 -30 1220 -50 {lab=VDD}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 1220 0 1240 0 {lab=VDD}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {equal W, fall leads} 1160 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 230 0 0 {name=MNOU W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 200 1220 180 {lab=UP}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l53 sig_type=std_logic lab=UP}
N 1180 230 1160 230 {lab=UPT}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l54 sig_type=std_logic lab=UPT}
N 1220 260 1220 280 {lab=VSS}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1220 230 1240 230 {lab=VSS}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {p switches cross low} 1160 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPBU W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1520 30 1520 50 {lab=UPB}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l57 sig_type=std_logic lab=UPB}
N 1480 0 1460 0 {lab=UPI}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l58 sig_type=std_logic lab=UPI}
N 1520 -30 1520 -50 {lab=VDD}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 1520 0 1540 0 {lab=VDD}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {as the true output driver} 1460 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 230 0 0 {name=MNBU W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 200 1520 180 {lab=UPB}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l61 sig_type=std_logic lab=UPB}
N 1480 230 1460 230 {lab=UPI}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l62 sig_type=std_logic lab=UPI}
N 1520 260 1520 280 {lab=VSS}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 1520 230 1540 230 {lab=VSS}
C {devices/lab_pin.sym} 1540 230 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {as the true output driver} 1460 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPKU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1820 30 1820 50 {lab=UPB}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l65 sig_type=std_logic lab=UPB}
N 1780 0 1760 0 {lab=UP}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l66 sig_type=std_logic lab=UP}
N 1820 -30 1820 -50 {lab=VDD}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 1820 0 1840 0 {lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {min, weak cross-couple} 1760 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 230 0 0 {name=MNKU W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 200 1820 180 {lab=UPB}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l69 sig_type=std_logic lab=UPB}
N 1780 230 1760 230 {lab=UP}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l70 sig_type=std_logic lab=UP}
N 1820 260 1820 280 {lab=VSS}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 1820 230 1840 230 {lab=VSS}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {min, weak cross-couple} 1760 292 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPLU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2120 30 2120 50 {lab=UP}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l73 sig_type=std_logic lab=UP}
N 2080 0 2060 0 {lab=UPB}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l74 sig_type=std_logic lab=UPB}
N 2120 -30 2120 -50 {lab=VDD}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 2120 0 2140 0 {lab=VDD}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {min, weak cross-couple} 2060 62 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 230 0 0 {name=MNLU W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 200 2120 180 {lab=UP}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l77 sig_type=std_logic lab=UP}
N 2080 230 2060 230 {lab=UPB}
C {devices/lab_pin.sym} 2060 230 0 0 {name=l78 sig_type=std_logic lab=UPB}
N 2120 260 2120 280 {lab=VSS}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 2120 230 2140 230 {lab=VSS}
C {devices/lab_pin.sym} 2140 230 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {min, weak cross-couple} 2060 292 0 0 0.22 0.22 {}
C {devices/capa.sym} 1350.0 460 0 0 {name=CUP m=1 value=5f}
N 1350.0 430 1350.0 410 {lab=UP}
C {devices/lab_pin.sym} 1350.0 410 0 1 {name=l81 sig_type=std_logic lab=UP}
N 1350.0 490 1350.0 510 {lab=VSS}
C {devices/lab_pin.sym} 1350.0 510 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {wire estimate 5 fF} 1310.0 522 0 0 0.22 0.22 {}
C {devices/capa.sym} 1650.0 460 0 0 {name=CUPB m=1 value=5f}
N 1650.0 430 1650.0 410 {lab=UPB}
C {devices/lab_pin.sym} 1650.0 410 0 1 {name=l83 sig_type=std_logic lab=UPB}
N 1650.0 490 1650.0 510 {lab=VSS}
C {devices/lab_pin.sym} 1650.0 510 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {wire estimate 5 fF} 1610.0 522 0 0 0.22 0.22 {}
T {FB FLIP-FLOP} 0 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MP1D W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 950 20 970 {lab=SD}
C {devices/lab_pin.sym} 20 970 0 1 {name=l85 sig_type=std_logic lab=SD}
N -20 920 -40 920 {lab=RST}
C {devices/lab_pin.sym} -40 920 0 0 {name=l86 sig_type=std_logic lab=RST}
N 20 890 20 870 {lab=VDD}
C {devices/lab_pin.sym} 20 870 0 1 {name=l87 sig_type=std_logic lab=VDD}
N 20 920 40 920 {lab=VDD}
C {devices/lab_pin.sym} 40 920 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {precharge, not timing critical} -40 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=MP2D W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 1180 20 1200 {lab=AD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l89 sig_type=std_logic lab=AD}
N -20 1150 -40 1150 {lab=FB}
C {devices/lab_pin.sym} -40 1150 0 0 {name=l90 sig_type=std_logic lab=FB}
N 20 1120 20 1100 {lab=SD}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l91 sig_type=std_logic lab=SD}
N 20 1150 40 1150 {lab=VDD}
C {devices/lab_pin.sym} 40 1150 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {precharge, as MP1} -40 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1380 0 0 {name=MN1D W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 1350 20 1330 {lab=AD}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l93 sig_type=std_logic lab=AD}
N -20 1380 -40 1380 {lab=RST}
C {devices/lab_pin.sym} -40 1380 0 0 {name=l94 sig_type=std_logic lab=RST}
N 20 1410 20 1430 {lab=VSS}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 20 1380 40 1380 {lab=VSS}
C {devices/lab_pin.sym} 40 1380 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {clears A fast on reset} -40 1442 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 920 0 0 {name=MP3D W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 950 320 970 {lab=YBD}
C {devices/lab_pin.sym} 320 970 0 1 {name=l97 sig_type=std_logic lab=YBD}
N 280 920 260 920 {lab=AD}
C {devices/lab_pin.sym} 260 920 0 0 {name=l98 sig_type=std_logic lab=AD}
N 320 890 320 870 {lab=VDD}
C {devices/lab_pin.sym} 320 870 0 1 {name=l99 sig_type=std_logic lab=VDD}
N 320 920 340 920 {lab=VDD}
C {devices/lab_pin.sym} 340 920 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {1 um below UP side, zero-error charge} 260 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1150 0 0 {name=MN2D W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 1120 320 1100 {lab=YBD}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l101 sig_type=std_logic lab=YBD}
N 280 1150 260 1150 {lab=FB}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l102 sig_type=std_logic lab=FB}
N 320 1180 320 1200 {lab=XD}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l103 sig_type=std_logic lab=XD}
N 320 1150 340 1150 {lab=VSS}
C {devices/lab_pin.sym} 340 1150 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {stacked pull-down, fast clock edge} 260 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1380 0 0 {name=MN3D W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 1350 320 1330 {lab=XD}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l105 sig_type=std_logic lab=XD}
N 280 1380 260 1380 {lab=AD}
C {devices/lab_pin.sym} 260 1380 0 0 {name=l106 sig_type=std_logic lab=AD}
N 320 1410 320 1430 {lab=VSS}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 320 1380 340 1380 {lab=VSS}
C {devices/lab_pin.sym} 340 1380 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {same W as MN2} 260 1442 0 0 0.22 0.22 {}
T {SPLIT AND OUTPUT} 600 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 920 0 0 {name=MPAD W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 950 620 970 {lab=DNI}
C {devices/lab_pin.sym} 620 970 0 1 {name=l109 sig_type=std_logic lab=DNI}
N 580 920 560 920 {lab=YBD}
C {devices/lab_pin.sym} 560 920 0 0 {name=l110 sig_type=std_logic lab=YBD}
N 620 890 620 870 {lab=VDD}
C {devices/lab_pin.sym} 620 870 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 620 920 640 920 {lab=VDD}
C {devices/lab_pin.sym} 640 920 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {true phase, drives one output} 560 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=MNAD W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 1120 620 1100 {lab=DNI}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l113 sig_type=std_logic lab=DNI}
N 580 1150 560 1150 {lab=YBD}
C {devices/lab_pin.sym} 560 1150 0 0 {name=l114 sig_type=std_logic lab=YBD}
N 620 1180 620 1200 {lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l115 sig_type=std_logic lab=VSS}
N 620 1150 640 1150 {lab=VSS}
C {devices/lab_pin.sym} 640 1150 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {half of p, mobility ratio} 560 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 920 0 0 {name=MNTD W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 890 920 870 {lab=DNT}
C {devices/lab_pin.sym} 920 870 0 1 {name=l117 sig_type=std_logic lab=DNT}
N 880 920 860 920 {lab=VDD}
C {devices/lab_pin.sym} 860 920 0 0 {name=l118 sig_type=std_logic lab=VDD}
N 920 950 920 970 {lab=YBD}
C {devices/lab_pin.sym} 920 970 0 1 {name=l119 sig_type=std_logic lab=YBD}
N 920 920 940 920 {lab=VSS}
C {devices/lab_pin.sym} 940 920 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {pass gate matches inverter delay} 860 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1150 0 0 {name=MPTD W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 1180 920 1200 {lab=DNT}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l121 sig_type=std_logic lab=DNT}
N 880 1150 860 1150 {lab=VSS}
C {devices/lab_pin.sym} 860 1150 0 0 {name=l122 sig_type=std_logic lab=VSS}
N 920 1120 920 1100 {lab=YBD}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l123 sig_type=std_logic lab=YBD}
N 920 1150 940 1150 {lab=VDD}
C {devices/lab_pin.sym} 940 1150 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {2x n side} 860 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 920 0 0 {name=MPOD W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1220 950 1220 970 {lab=DN}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l125 sig_type=std_logic lab=DN}
N 1180 920 1160 920 {lab=DNT}
C {devices/lab_pin.sym} 1160 920 0 0 {name=l126 sig_type=std_logic lab=DNT}
N 1220 890 1220 870 {lab=VDD}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l127 sig_type=std_logic lab=VDD}
N 1220 920 1240 920 {lab=VDD}
C {devices/lab_pin.sym} 1240 920 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {strong rise, n switches cross high} 1160 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1150 0 0 {name=MNOD W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 1120 1220 1100 {lab=DN}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l129 sig_type=std_logic lab=DN}
N 1180 1150 1160 1150 {lab=DNT}
C {devices/lab_pin.sym} 1160 1150 0 0 {name=l130 sig_type=std_logic lab=DNT}
N 1220 1180 1220 1200 {lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l131 sig_type=std_logic lab=VSS}
N 1220 1150 1240 1150 {lab=VSS}
C {devices/lab_pin.sym} 1240 1150 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {weak fall, DN charge matches UP} 1160 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 920 0 0 {name=MPBD W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1520 950 1520 970 {lab=DNB}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l133 sig_type=std_logic lab=DNB}
N 1480 920 1460 920 {lab=DNI}
C {devices/lab_pin.sym} 1460 920 0 0 {name=l134 sig_type=std_logic lab=DNI}
N 1520 890 1520 870 {lab=VDD}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l135 sig_type=std_logic lab=VDD}
N 1520 920 1540 920 {lab=VDD}
C {devices/lab_pin.sym} 1540 920 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {as the true output driver} 1460 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1150 0 0 {name=MNBD W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 1120 1520 1100 {lab=DNB}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l137 sig_type=std_logic lab=DNB}
N 1480 1150 1460 1150 {lab=DNI}
C {devices/lab_pin.sym} 1460 1150 0 0 {name=l138 sig_type=std_logic lab=DNI}
N 1520 1180 1520 1200 {lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l139 sig_type=std_logic lab=VSS}
N 1520 1150 1540 1150 {lab=VSS}
C {devices/lab_pin.sym} 1540 1150 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {as the true output driver} 1460 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 920 0 0 {name=MPKD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1820 950 1820 970 {lab=DNB}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l141 sig_type=std_logic lab=DNB}
N 1780 920 1760 920 {lab=DN}
C {devices/lab_pin.sym} 1760 920 0 0 {name=l142 sig_type=std_logic lab=DN}
N 1820 890 1820 870 {lab=VDD}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l143 sig_type=std_logic lab=VDD}
N 1820 920 1840 920 {lab=VDD}
C {devices/lab_pin.sym} 1840 920 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {min, weak cross-couple} 1760 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1150 0 0 {name=MNKD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 1120 1820 1100 {lab=DNB}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l145 sig_type=std_logic lab=DNB}
N 1780 1150 1760 1150 {lab=DN}
C {devices/lab_pin.sym} 1760 1150 0 0 {name=l146 sig_type=std_logic lab=DN}
N 1820 1180 1820 1200 {lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l147 sig_type=std_logic lab=VSS}
N 1820 1150 1840 1150 {lab=VSS}
C {devices/lab_pin.sym} 1840 1150 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {min, weak cross-couple} 1760 1212 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 920 0 0 {name=MPLD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2120 950 2120 970 {lab=DN}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l149 sig_type=std_logic lab=DN}
N 2080 920 2060 920 {lab=DNB}
C {devices/lab_pin.sym} 2060 920 0 0 {name=l150 sig_type=std_logic lab=DNB}
N 2120 890 2120 870 {lab=VDD}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l151 sig_type=std_logic lab=VDD}
N 2120 920 2140 920 {lab=VDD}
C {devices/lab_pin.sym} 2140 920 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {min, weak cross-couple} 2060 982 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1150 0 0 {name=MNLD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 1120 2120 1100 {lab=DN}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l153 sig_type=std_logic lab=DN}
N 2080 1150 2060 1150 {lab=DNB}
C {devices/lab_pin.sym} 2060 1150 0 0 {name=l154 sig_type=std_logic lab=DNB}
N 2120 1180 2120 1200 {lab=VSS}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l155 sig_type=std_logic lab=VSS}
N 2120 1150 2140 1150 {lab=VSS}
C {devices/lab_pin.sym} 2140 1150 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {min, weak cross-couple} 2060 1212 0 0 0.22 0.22 {}
C {devices/capa.sym} 1350.0 1380 0 0 {name=CDN m=1 value=5f}
N 1350.0 1350 1350.0 1330 {lab=DN}
C {devices/lab_pin.sym} 1350.0 1330 0 1 {name=l157 sig_type=std_logic lab=DN}
N 1350.0 1410 1350.0 1430 {lab=VSS}
C {devices/lab_pin.sym} 1350.0 1430 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {wire estimate 5 fF} 1310.0 1442 0 0 0.22 0.22 {}
C {devices/capa.sym} 1650.0 1380 0 0 {name=CDNB m=1 value=5f}
N 1650.0 1350 1650.0 1330 {lab=DNB}
C {devices/lab_pin.sym} 1650.0 1330 0 1 {name=l159 sig_type=std_logic lab=DNB}
N 1650.0 1410 1650.0 1430 {lab=VSS}
C {devices/lab_pin.sym} 1650.0 1430 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {wire estimate 5 fF} 1610.0 1442 0 0 0.22 0.22 {}
T {RESET PATH} 0 1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1840 0 0 {name=MPR1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 1870 20 1890 {lab=R0}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l161 sig_type=std_logic lab=R0}
N -20 1840 -40 1840 {lab=YBU}
C {devices/lab_pin.sym} -40 1840 0 0 {name=l162 sig_type=std_logic lab=YBU}
N 20 1810 20 1790 {lab=VDD}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l163 sig_type=std_logic lab=VDD}
N 20 1840 40 1840 {lab=VDD}
C {devices/lab_pin.sym} 40 1840 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {NOR of both flip-flops, 4x n} -40 1902 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2070 0 0 {name=MPR2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 2100 20 2120 {lab=RST}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l165 sig_type=std_logic lab=RST}
N -20 2070 -40 2070 {lab=YBD}
C {devices/lab_pin.sym} -40 2070 0 0 {name=l166 sig_type=std_logic lab=YBD}
N 20 2040 20 2020 {lab=R0}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l167 sig_type=std_logic lab=R0}
N 20 2070 40 2070 {lab=VDD}
C {devices/lab_pin.sym} 40 2070 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {series pull-up, as MPR1} -40 2132 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1840 0 0 {name=MNR1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 1810 320 1790 {lab=RST}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l169 sig_type=std_logic lab=RST}
N 280 1840 260 1840 {lab=YBU}
C {devices/lab_pin.sym} 260 1840 0 0 {name=l170 sig_type=std_logic lab=YBU}
N 320 1870 320 1890 {lab=VSS}
C {devices/lab_pin.sym} 320 1890 0 1 {name=l171 sig_type=std_logic lab=VSS}
N 320 1840 340 1840 {lab=VSS}
C {devices/lab_pin.sym} 340 1840 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {releases reset, not critical} 260 1902 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2070 0 0 {name=MNR2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 2040 320 2020 {lab=RST}
C {devices/lab_pin.sym} 320 2020 0 1 {name=l173 sig_type=std_logic lab=RST}
N 280 2070 260 2070 {lab=YBD}
C {devices/lab_pin.sym} 260 2070 0 0 {name=l174 sig_type=std_logic lab=YBD}
N 320 2100 320 2120 {lab=VSS}
C {devices/lab_pin.sym} 320 2120 0 1 {name=l175 sig_type=std_logic lab=VSS}
N 320 2070 340 2070 {lab=VSS}
C {devices/lab_pin.sym} 340 2070 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {as MNR1} 260 2132 0 0 0.22 0.22 {}
C {devices/capa.sym} 600 1840 0 0 {name=CRST m=1 value=3f}
N 600 1810 600 1790 {lab=RST}
C {devices/lab_pin.sym} 600 1790 0 1 {name=l177 sig_type=std_logic lab=RST}
N 600 1870 600 1890 {lab=VSS}
C {devices/lab_pin.sym} 600 1890 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {wire estimate 3 fF} 560 1902 0 0 0.22 0.22 {}
