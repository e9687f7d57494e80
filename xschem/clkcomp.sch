v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -300 -150 0 0 {name=p6 lab=OUT}
T {STROBE BUFFER} -40 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MB1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -130 20 -150 {lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -70 20 -50 {lab=clk_b}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l2 sig_type=std_logic lab=clk_b}
N -20 -100 -40 -100 {lab=CLK}
C {devices/lab_pin.sym} -40 -100 0 1 {name=l3 sig_type=std_logic lab=CLK}
N 20 -100 40 -100 {lab=VDD}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MB1 1.0/0.15} -40 -40 0 0 0.2 0.2 {}
T {first of two, light load on logic} -40 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MB2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 30 20 10 {lab=clk_b}
C {devices/lab_pin.sym} 20 10 0 0 {name=l5 sig_type=std_logic lab=clk_b}
N 20 90 20 110 {lab=VSS}
C {devices/lab_pin.sym} 20 110 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -20 60 -40 60 {lab=CLK}
C {devices/lab_pin.sym} -40 60 0 1 {name=l7 sig_type=std_logic lab=CLK}
N 20 60 40 60 {lab=VSS}
C {devices/lab_pin.sym} 40 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {MB2 0.5/0.15} -40 120 0 0 0.2 0.2 {}
T {first of two, light load on logic} -40 135 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -100 0 0 {name=MB3 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 240 -130 240 -150 {lab=VDD}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 240 -70 240 -50 {lab=strobe}
C {devices/lab_pin.sym} 240 -50 0 0 {name=l10 sig_type=std_logic lab=strobe}
N 200 -100 180 -100 {lab=clk_b}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l11 sig_type=std_logic lab=clk_b}
N 240 -100 260 -100 {lab=VDD}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {MB3 4.0/0.15} 180 -40 0 0 0.2 0.2 {}
T {drives tail and 4 reset gates} 180 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 60 0 0 {name=MB4 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 240 30 240 10 {lab=strobe}
C {devices/lab_pin.sym} 240 10 0 0 {name=l13 sig_type=std_logic lab=strobe}
N 240 90 240 110 {lab=VSS}
C {devices/lab_pin.sym} 240 110 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 200 60 180 60 {lab=clk_b}
C {devices/lab_pin.sym} 180 60 0 1 {name=l15 sig_type=std_logic lab=clk_b}
N 240 60 260 60 {lab=VSS}
C {devices/lab_pin.sym} 260 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {MB4 2.0/0.15} 180 120 0 0 0.2 0.2 {}
T {drives tail and 4 reset gates} 180 135 0 0 0.18 0.18 {}
T {STRONGARM LATCH} 560 -220 0 0 0.3 0.3 {}
T {The pair drains have no reset switch, so the latch nfets start near threshold and a 0.55 V input resolves in time.} 560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M1 W=80.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 270 620 250 {lab=left}
C {devices/lab_pin.sym} 620 250 0 0 {name=l17 sig_type=std_logic lab=left}
N 620 330 620 350 {lab=tail}
C {devices/lab_pin.sym} 620 350 0 0 {name=l18 sig_type=std_logic lab=tail}
N 580 300 560 300 {lab=INP}
C {devices/lab_pin.sym} 560 300 0 1 {name=l19 sig_type=std_logic lab=INP}
N 620 300 640 300 {lab=VSS}
C {devices/lab_pin.sym} 640 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M1 80.0/0.15} 560 360 0 0 0.2 0.2 {}
T {12 um2 for offset, short L for low CM} 560 375 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 300 0 0 {name=M2 W=80.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 840 270 840 250 {lab=right}
C {devices/lab_pin.sym} 840 250 0 0 {name=l21 sig_type=std_logic lab=right}
N 840 330 840 350 {lab=tail}
C {devices/lab_pin.sym} 840 350 0 0 {name=l22 sig_type=std_logic lab=tail}
N 800 300 780 300 {lab=INN}
C {devices/lab_pin.sym} 780 300 0 1 {name=l23 sig_type=std_logic lab=INN}
N 840 300 860 300 {lab=VSS}
C {devices/lab_pin.sym} 860 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {M2 80.0/0.15} 780 360 0 0 0.2 0.2 {}
T {12 um2 for offset, short L for low CM} 780 375 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 710 480 0 0 {name=M0 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 730 450 730 430 {lab=tail}
C {devices/lab_pin.sym} 730 430 0 0 {name=l25 sig_type=std_logic lab=tail}
N 730 510 730 530 {lab=VSS}
C {devices/lab_pin.sym} 730 530 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 690 480 670 480 {lab=strobe}
C {devices/lab_pin.sym} 670 480 0 1 {name=l27 sig_type=std_logic lab=strobe}
N 730 480 750 480 {lab=VSS}
C {devices/lab_pin.sym} 750 480 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {M0 2.0/0.5} 670 540 0 0 0.2 0.2 {}
T {L 0.5, limits the peak current} 670 555 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M3 W=3.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 110 620 90 {lab=outn}
C {devices/lab_pin.sym} 620 90 0 0 {name=l29 sig_type=std_logic lab=outn}
N 620 170 620 190 {lab=left}
C {devices/lab_pin.sym} 620 190 0 0 {name=l30 sig_type=std_logic lab=left}
N 580 140 560 140 {lab=outp}
C {devices/lab_pin.sym} 560 140 0 1 {name=l31 sig_type=std_logic lab=outp}
N 620 140 640 140 {lab=VSS}
C {devices/lab_pin.sym} 640 140 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {M3 3.0/0.5} 560 200 0 0 0.2 0.2 {}
T {L 0.5 keeps latch offset down} 560 215 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 140 0 0 {name=M4 W=3.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 840 110 840 90 {lab=outp}
C {devices/lab_pin.sym} 840 90 0 0 {name=l33 sig_type=std_logic lab=outp}
N 840 170 840 190 {lab=right}
C {devices/lab_pin.sym} 840 190 0 0 {name=l34 sig_type=std_logic lab=right}
N 800 140 780 140 {lab=outn}
C {devices/lab_pin.sym} 780 140 0 1 {name=l35 sig_type=std_logic lab=outn}
N 840 140 860 140 {lab=VSS}
C {devices/lab_pin.sym} 860 140 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {M4 3.0/0.5} 780 200 0 0 0.2 0.2 {}
T {L 0.5 keeps latch offset down} 780 215 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -20 0 0 {name=M5 W=3.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 -50 620 -70 {lab=VDD}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 620 10 620 30 {lab=outn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l38 sig_type=std_logic lab=outn}
N 580 -20 560 -20 {lab=outp}
C {devices/lab_pin.sym} 560 -20 0 1 {name=l39 sig_type=std_logic lab=outp}
N 620 -20 640 -20 {lab=VDD}
C {devices/lab_pin.sym} 640 -20 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {M5 3.0/0.5} 560 40 0 0 0.2 0.2 {}
T {L 0.5 keeps latch offset down} 560 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -20 0 0 {name=M6 W=3.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 840 -50 840 -70 {lab=VDD}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 840 10 840 30 {lab=outp}
C {devices/lab_pin.sym} 840 30 0 0 {name=l42 sig_type=std_logic lab=outp}
N 800 -20 780 -20 {lab=outn}
C {devices/lab_pin.sym} 780 -20 0 1 {name=l43 sig_type=std_logic lab=outn}
N 840 -20 860 -20 {lab=VDD}
C {devices/lab_pin.sym} 860 -20 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {M6 3.0/0.5} 780 40 0 0 0.2 0.2 {}
T {L 0.5 keeps latch offset down} 780 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -20 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1060 -50 1060 -70 {lab=VDD}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l45 sig_type=std_logic lab=VDD}
N 1060 10 1060 30 {lab=outn}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l46 sig_type=std_logic lab=outn}
N 1020 -20 1000 -20 {lab=strobe}
C {devices/lab_pin.sym} 1000 -20 0 1 {name=l47 sig_type=std_logic lab=strobe}
N 1060 -20 1080 -20 {lab=VDD}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {M7 1.0/0.15} 1000 40 0 0 0.2 0.2 {}
T {reset, minimum to spare load} 1000 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -20 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1280 -50 1280 -70 {lab=VDD}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=l49 sig_type=std_logic lab=VDD}
N 1280 10 1280 30 {lab=outp}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l50 sig_type=std_logic lab=outp}
N 1240 -20 1220 -20 {lab=strobe}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l51 sig_type=std_logic lab=strobe}
N 1280 -20 1300 -20 {lab=VDD}
C {devices/lab_pin.sym} 1300 -20 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {M8 1.0/0.15} 1220 40 0 0 0.2 0.2 {}
T {reset, minimum to spare load} 1220 55 0 0 0.18 0.18 {}
T {ISOLATION} 1560 -220 0 0 0.3 0.3 {}
T {Inverters keep the latch state off the StrongARM outputs, which would otherwise add hysteresis.} 1560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -20 0 0 {name=M11 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1620 -50 1620 -70 {lab=VDD}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l53 sig_type=std_logic lab=VDD}
N 1620 10 1620 30 {lab=set}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l54 sig_type=std_logic lab=set}
N 1580 -20 1560 -20 {lab=outn}
C {devices/lab_pin.sym} 1560 -20 0 1 {name=l55 sig_type=std_logic lab=outn}
N 1620 -20 1640 -20 {lab=VDD}
C {devices/lab_pin.sym} 1640 -20 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {M11 1.0/0.15} 1560 40 0 0 0.2 0.2 {}
T {small load on outn} 1560 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 140 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 110 1620 90 {lab=set}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l57 sig_type=std_logic lab=set}
N 1620 170 1620 190 {lab=VSS}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l58 sig_type=std_logic lab=VSS}
N 1580 140 1560 140 {lab=outn}
C {devices/lab_pin.sym} 1560 140 0 1 {name=l59 sig_type=std_logic lab=outn}
N 1620 140 1640 140 {lab=VSS}
C {devices/lab_pin.sym} 1640 140 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {M12 0.5/0.15} 1560 200 0 0 0.2 0.2 {}
T {small load on outn} 1560 215 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -20 0 0 {name=M13 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1840 -50 1840 -70 {lab=VDD}
C {devices/lab_pin.sym} 1840 -70 0 0 {name=l61 sig_type=std_logic lab=VDD}
N 1840 10 1840 30 {lab=reset}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l62 sig_type=std_logic lab=reset}
N 1800 -20 1780 -20 {lab=outp}
C {devices/lab_pin.sym} 1780 -20 0 1 {name=l63 sig_type=std_logic lab=outp}
N 1840 -20 1860 -20 {lab=VDD}
C {devices/lab_pin.sym} 1860 -20 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {M13 1.0/0.15} 1780 40 0 0 0.2 0.2 {}
T {small load on outp} 1780 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 140 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1840 110 1840 90 {lab=reset}
C {devices/lab_pin.sym} 1840 90 0 0 {name=l65 sig_type=std_logic lab=reset}
N 1840 170 1840 190 {lab=VSS}
C {devices/lab_pin.sym} 1840 190 0 0 {name=l66 sig_type=std_logic lab=VSS}
N 1800 140 1780 140 {lab=outp}
C {devices/lab_pin.sym} 1780 140 0 1 {name=l67 sig_type=std_logic lab=outp}
N 1840 140 1860 140 {lab=VSS}
C {devices/lab_pin.sym} 1860 140 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {M14 0.5/0.15} 1780 200 0 0 0.2 0.2 {}
T {small load on outp} 1780 215 0 0 0.18 0.18 {}
T {SR LATCH} 2160 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -180 0 0 {name=M15 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2220 -210 2220 -230 {lab=VDD}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l69 sig_type=std_logic lab=VDD}
N 2220 -150 2220 -130 {lab=hold_top}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l70 sig_type=std_logic lab=hold_top}
N 2180 -180 2160 -180 {lab=reset}
C {devices/lab_pin.sym} 2160 -180 0 1 {name=l71 sig_type=std_logic lab=reset}
N 2220 -180 2240 -180 {lab=VDD}
C {devices/lab_pin.sym} 2240 -180 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {M15 2.0/0.15} 2160 -120 0 0 0.2 0.2 {}
T {NOR stack, 2x for stack} 2160 -105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -20 0 0 {name=M16 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2220 -50 2220 -70 {lab=hold_top}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l73 sig_type=std_logic lab=hold_top}
N 2220 10 2220 30 {lab=hold}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l74 sig_type=std_logic lab=hold}
N 2180 -20 2160 -20 {lab=hold_b}
C {devices/lab_pin.sym} 2160 -20 0 1 {name=l75 sig_type=std_logic lab=hold_b}
N 2220 -20 2240 -20 {lab=VDD}
C {devices/lab_pin.sym} 2240 -20 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {M16 2.0/0.15} 2160 40 0 0 0.2 0.2 {}
T {NOR stack, 2x for stack} 2160 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 140 0 0 {name=M17 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2220 110 2220 90 {lab=hold}
C {devices/lab_pin.sym} 2220 90 0 0 {name=l77 sig_type=std_logic lab=hold}
N 2220 170 2220 190 {lab=VSS}
C {devices/lab_pin.sym} 2220 190 0 0 {name=l78 sig_type=std_logic lab=VSS}
N 2180 140 2160 140 {lab=reset}
C {devices/lab_pin.sym} 2160 140 0 1 {name=l79 sig_type=std_logic lab=reset}
N 2220 140 2240 140 {lab=VSS}
C {devices/lab_pin.sym} 2240 140 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {M17 1.0/0.15} 2160 200 0 0 0.2 0.2 {}
T {flips the latch on reset} 2160 215 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2220 270 2220 250 {lab=hold}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l81 sig_type=std_logic lab=hold}
N 2220 330 2220 350 {lab=VSS}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l82 sig_type=std_logic lab=VSS}
N 2180 300 2160 300 {lab=hold_b}
C {devices/lab_pin.sym} 2160 300 0 1 {name=l83 sig_type=std_logic lab=hold_b}
N 2220 300 2240 300 {lab=VSS}
C {devices/lab_pin.sym} 2240 300 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {M18 0.5/0.15} 2160 360 0 0 0.2 0.2 {}
T {feedback, weaker than M17} 2160 375 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -180 0 0 {name=M19 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2440 -210 2440 -230 {lab=VDD}
C {devices/lab_pin.sym} 2440 -230 0 0 {name=l85 sig_type=std_logic lab=VDD}
N 2440 -150 2440 -130 {lab=hold_b_top}
C {devices/lab_pin.sym} 2440 -130 0 0 {name=l86 sig_type=std_logic lab=hold_b_top}
N 2400 -180 2380 -180 {lab=set}
C {devices/lab_pin.sym} 2380 -180 0 1 {name=l87 sig_type=std_logic lab=set}
N 2440 -180 2460 -180 {lab=VDD}
C {devices/lab_pin.sym} 2460 -180 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {M19 2.0/0.15} 2380 -120 0 0 0.2 0.2 {}
T {NOR stack, 2x for stack} 2380 -105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -20 0 0 {name=M20 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2440 -50 2440 -70 {lab=hold_b_top}
C {devices/lab_pin.sym} 2440 -70 0 0 {name=l89 sig_type=std_logic lab=hold_b_top}
N 2440 10 2440 30 {lab=hold_b}
C {devices/lab_pin.sym} 2440 30 0 0 {name=l90 sig_type=std_logic lab=hold_b}
N 2400 -20 2380 -20 {lab=hold}
C {devices/lab_pin.sym} 2380 -20 0 1 {name=l91 sig_type=std_logic lab=hold}
N 2440 -20 2460 -20 {lab=VDD}
C {devices/lab_pin.sym} 2460 -20 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {M20 2.0/0.15} 2380 40 0 0 0.2 0.2 {}
T {NOR stack, 2x for stack} 2380 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 140 0 0 {name=M21 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2440 110 2440 90 {lab=hold_b}
C {devices/lab_pin.sym} 2440 90 0 0 {name=l93 sig_type=std_logic lab=hold_b}
N 2440 170 2440 190 {lab=VSS}
C {devices/lab_pin.sym} 2440 190 0 0 {name=l94 sig_type=std_logic lab=VSS}
N 2400 140 2380 140 {lab=set}
C {devices/lab_pin.sym} 2380 140 0 1 {name=l95 sig_type=std_logic lab=set}
N 2440 140 2460 140 {lab=VSS}
C {devices/lab_pin.sym} 2460 140 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {M21 1.0/0.15} 2380 200 0 0 0.2 0.2 {}
T {flips the latch on set} 2380 215 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 300 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2440 270 2440 250 {lab=hold_b}
C {devices/lab_pin.sym} 2440 250 0 0 {name=l97 sig_type=std_logic lab=hold_b}
N 2440 330 2440 350 {lab=VSS}
C {devices/lab_pin.sym} 2440 350 0 0 {name=l98 sig_type=std_logic lab=VSS}
N 2400 300 2380 300 {lab=hold}
C {devices/lab_pin.sym} 2380 300 0 1 {name=l99 sig_type=std_logic lab=hold}
N 2440 300 2460 300 {lab=VSS}
C {devices/lab_pin.sym} 2460 300 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {M22 0.5/0.15} 2380 360 0 0 0.2 0.2 {}
T {feedback, weaker than M21} 2380 375 0 0 0.18 0.18 {}
T {OUTPUT} 2760 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -20 0 0 {name=M23 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2820 -50 2820 -70 {lab=VDD}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l101 sig_type=std_logic lab=VDD}
N 2820 10 2820 30 {lab=out_b}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l102 sig_type=std_logic lab=out_b}
N 2780 -20 2760 -20 {lab=hold}
C {devices/lab_pin.sym} 2760 -20 0 1 {name=l103 sig_type=std_logic lab=hold}
N 2820 -20 2840 -20 {lab=VDD}
C {devices/lab_pin.sym} 2840 -20 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {M23 1.0/0.15} 2760 40 0 0 0.2 0.2 {}
T {buffer, matched by M25} 2760 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 140 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 110 2820 90 {lab=out_b}
C {devices/lab_pin.sym} 2820 90 0 0 {name=l105 sig_type=std_logic lab=out_b}
N 2820 170 2820 190 {lab=VSS}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l106 sig_type=std_logic lab=VSS}
N 2780 140 2760 140 {lab=hold}
C {devices/lab_pin.sym} 2760 140 0 1 {name=l107 sig_type=std_logic lab=hold}
N 2820 140 2840 140 {lab=VSS}
C {devices/lab_pin.sym} 2840 140 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {M24 0.5/0.15} 2760 200 0 0 0.2 0.2 {}
T {buffer, matched by M26} 2760 215 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3020 -20 0 0 {name=M25 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3040 -50 3040 -70 {lab=VDD}
C {devices/lab_pin.sym} 3040 -70 0 0 {name=l109 sig_type=std_logic lab=VDD}
N 3040 10 3040 30 {lab=spare}
C {devices/lab_pin.sym} 3040 30 0 0 {name=l110 sig_type=std_logic lab=spare}
N 3000 -20 2980 -20 {lab=hold_b}
C {devices/lab_pin.sym} 2980 -20 0 1 {name=l111 sig_type=std_logic lab=hold_b}
N 3040 -20 3060 -20 {lab=VDD}
C {devices/lab_pin.sym} 3060 -20 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {M25 1.0/0.15} 2980 40 0 0 0.2 0.2 {}
T {dummy, equal latch load} 2980 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3020 140 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3040 110 3040 90 {lab=spare}
C {devices/lab_pin.sym} 3040 90 0 0 {name=l113 sig_type=std_logic lab=spare}
N 3040 170 3040 190 {lab=VSS}
C {devices/lab_pin.sym} 3040 190 0 0 {name=l114 sig_type=std_logic lab=VSS}
N 3000 140 2980 140 {lab=hold_b}
C {devices/lab_pin.sym} 2980 140 0 1 {name=l115 sig_type=std_logic lab=hold_b}
N 3040 140 3060 140 {lab=VSS}
C {devices/lab_pin.sym} 3060 140 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {M26 0.5/0.15} 2980 200 0 0 0.2 0.2 {}
T {dummy, equal latch load} 2980 215 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -20 0 0 {name=M27 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3260 -50 3260 -70 {lab=VDD}
C {devices/lab_pin.sym} 3260 -70 0 0 {name=l117 sig_type=std_logic lab=VDD}
N 3260 10 3260 30 {lab=OUT}
C {devices/lab_pin.sym} 3260 30 0 0 {name=l118 sig_type=std_logic lab=OUT}
N 3220 -20 3200 -20 {lab=out_b}
C {devices/lab_pin.sym} 3200 -20 0 1 {name=l119 sig_type=std_logic lab=out_b}
N 3260 -20 3280 -20 {lab=VDD}
C {devices/lab_pin.sym} 3280 -20 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {M27 2.0/0.15} 3200 40 0 0 0.2 0.2 {}
T {drives a logic input} 3200 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 140 0 0 {name=M28 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3260 110 3260 90 {lab=OUT}
C {devices/lab_pin.sym} 3260 90 0 0 {name=l121 sig_type=std_logic lab=OUT}
N 3260 170 3260 190 {lab=VSS}
C {devices/lab_pin.sym} 3260 190 0 0 {name=l122 sig_type=std_logic lab=VSS}
N 3220 140 3200 140 {lab=out_b}
C {devices/lab_pin.sym} 3200 140 0 1 {name=l123 sig_type=std_logic lab=out_b}
N 3260 140 3280 140 {lab=VSS}
C {devices/lab_pin.sym} 3280 140 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {M28 1.0/0.15} 3200 200 0 0 0.2 0.2 {}
T {drives a logic input} 3200 215 0 0 0.18 0.18 {}
C {devices/capa.sym} 1040 600 0 0 {name=CW1 m=1 value=2f}
N 1040 570 1040 550 {lab=outp}
C {devices/lab_pin.sym} 1040 550 0 0 {name=l125 sig_type=std_logic lab=outp}
N 1040 630 1040 650 {lab=VSS}
C {devices/lab_pin.sym} 1040 650 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {wire estimate 2f} 1000 660 0 0 0.18 0.18 {}
C {devices/capa.sym} 1200 600 0 0 {name=CW2 m=1 value=2f}
N 1200 570 1200 550 {lab=outn}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l127 sig_type=std_logic lab=outn}
N 1200 630 1200 650 {lab=VSS}
C {devices/lab_pin.sym} 1200 650 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {wire estimate 2f} 1160 660 0 0 0.18 0.18 {}
C {devices/capa.sym} 1360 600 0 0 {name=CW3 m=1 value=3f}
N 1360 570 1360 550 {lab=strobe}
C {devices/lab_pin.sym} 1360 550 0 0 {name=l129 sig_type=std_logic lab=strobe}
N 1360 630 1360 650 {lab=VSS}
C {devices/lab_pin.sym} 1360 650 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {wire estimate 3f} 1320 660 0 0 0.18 0.18 {}
