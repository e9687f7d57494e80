v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -920 -520 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -920 -490 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -920 -240 0 0 {name=p3 lab=CLKI}
C {devices/ipin.sym} -920 200 0 0 {name=p4 lab=CLKQ}
C {devices/opin.sym} 1060 -40 0 0 {name=p5 lab=AVGP}
C {devices/opin.sym} 1060 400 0 0 {name=p6 lab=AVGN}
T {PHASE SPLITTER I} -880 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -300 0 0 {name=MI1 W=10.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -680 -300 -660 -300 {}
C {devices/lab_pin.sym} -660 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {MI1 10.0/0.15} -650 -330 0 0 0.18 0.18 {}
T {complement, delay matched to the pass gate} -650 -312 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -180 0 0 {name=MI2 W=5.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -680 -180 -660 -180 {}
C {devices/lab_pin.sym} -660 -180 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {MI2 5.0/0.15} -650 -210 0 0 0.18 0.18 {}
T {complement, delay matched to the pass gate} -650 -192 0 0 0.15 0.15 {}
N -680 -330 -680 -350 {}
C {devices/lab_pin.sym} -680 -350 0 0 {name=l3 sig_type=std_logic lab=VDD}
N -680 -150 -680 -130 {}
C {devices/lab_pin.sym} -680 -130 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -720 -300 -740 -300 {}
N -740 -300 -740 -240 {}
N -720 -180 -740 -180 {}
N -740 -180 -740 -240 {}
N -920 -240 -800 -240 {}
N -800 -240 -740 -240 {}
N -680 -270 -680 -240 {}
N -680 -240 -680 -210 {}
N -680 -240 -600 -240 {}
N -600 -240 -520 -240 {}
C {devices/lab_pin.sym} -520 -240 0 0 {name=l5 sig_type=std_logic lab=clki_b}
C {devices/capa.sym} -600 -210 0 0 {name=CW3 m=1 value=3f}
N -600 -180 -600 -160 {}
C {devices/lab_pin.sym} -600 -160 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {wire estimate 3f} -580 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -50 0 0 {name=MI3 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -680 -50 -660 -50 {}
C {devices/lab_pin.sym} -660 -50 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -720 -50 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MI3 2.0/0.15} -650 -80 0 0 0.18 0.18 {}
T {pass gate, true copy} -650 -62 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -440 -50 0 0 {name=MI4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -420 -50 -400 -50 {}
C {devices/lab_pin.sym} -400 -50 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -460 -50 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {MI4 4.0/0.15} -390 -80 0 0 0.18 0.18 {}
T {pass gate, true copy} -390 -62 0 0 0.15 0.15 {}
N -800 -240 -800 -80 {}
N -800 -80 -680 -80 {}
N -680 -80 -420 -80 {}
N -680 -20 -680 0 {}
N -680 0 -420 0 {}
N -420 -20 -420 0 {}
N -420 0 -320 0 {}
N -320 0 -220 0 {}
C {devices/lab_pin.sym} -220 0 0 0 {name=l11 sig_type=std_logic lab=clki_t}
C {devices/capa.sym} -320 30 0 0 {name=CW7 m=1 value=3f}
N -320 60 -320 80 {}
C {devices/lab_pin.sym} -320 80 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {wire estimate 3f} -300 20 0 0 0.15 0.15 {}
T {PHASE SPLITTER Q} -880 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 140 0 0 {name=MQ1 W=10.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -680 140 -660 140 {}
C {devices/lab_pin.sym} -660 140 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {MQ1 10.0/0.15} -650 110 0 0 0.18 0.18 {}
T {complement, delay matched to the pass gate} -650 128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 260 0 0 {name=MQ2 W=5.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -680 260 -660 260 {}
C {devices/lab_pin.sym} -660 260 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {MQ2 5.0/0.15} -650 230 0 0 0.18 0.18 {}
T {complement, delay matched to the pass gate} -650 248 0 0 0.15 0.15 {}
N -680 110 -680 90 {}
C {devices/lab_pin.sym} -680 90 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -680 290 -680 310 {}
C {devices/lab_pin.sym} -680 310 0 0 {name=l16 sig_type=std_logic lab=VSS}
N -720 140 -740 140 {}
N -740 140 -740 200 {}
N -720 260 -740 260 {}
N -740 260 -740 200 {}
N -920 200 -800 200 {}
N -800 200 -740 200 {}
N -680 170 -680 200 {}
N -680 200 -680 230 {}
N -680 200 -600 200 {}
N -600 200 -520 200 {}
C {devices/lab_pin.sym} -520 200 0 0 {name=l17 sig_type=std_logic lab=clkq_b}
C {devices/capa.sym} -600 230 0 0 {name=CW4 m=1 value=3f}
N -600 260 -600 280 {}
C {devices/lab_pin.sym} -600 280 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {wire estimate 3f} -580 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 390 0 0 {name=MQ3 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -680 390 -660 390 {}
C {devices/lab_pin.sym} -660 390 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -720 390 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MQ3 2.0/0.15} -650 360 0 0 0.18 0.18 {}
T {pass gate, true copy} -650 378 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -440 390 0 0 {name=MQ4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -420 390 -400 390 {}
C {devices/lab_pin.sym} -400 390 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -460 390 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {MQ4 4.0/0.15} -390 360 0 0 0.18 0.18 {}
T {pass gate, true copy} -390 378 0 0 0.15 0.15 {}
N -800 200 -800 360 {}
N -800 360 -680 360 {}
N -680 360 -420 360 {}
N -680 420 -680 440 {}
N -680 440 -420 440 {}
N -420 420 -420 440 {}
N -420 440 -320 440 {}
N -320 440 -220 440 {}
C {devices/lab_pin.sym} -220 440 0 0 {name=l23 sig_type=std_logic lab=clkq_t}
C {devices/capa.sym} -320 470 0 0 {name=CW8 m=1 value=3f}
N -320 500 -320 520 {}
C {devices/lab_pin.sym} -320 520 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {wire estimate 3f} -300 460 0 0 0.15 0.15 {}
T {XOR} -40 -440 0 0 0.3 0.3 {}
T {I takes the output end of each stack, Q the rail end} -40 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=MXOR2 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -330 40 -330 {}
C {devices/lab_pin.sym} 40 -330 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -330 0 1 {name=l26 sig_type=std_logic lab=clkq_t}
T {MXOR2 5.0/0.15} 50 -360 0 0 0.18 0.18 {}
T {rail side, sized so the average sits near VDD/2} 50 -342 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MXOR1 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -250 40 -250 {}
C {devices/lab_pin.sym} 40 -250 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 1 {name=l28 sig_type=std_logic lab=clki_b}
T {MXOR1 5.0/0.15} 50 -280 0 0 0.18 0.18 {}
T {output side, sized so the average sits near VDD/2} 50 -262 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MXOR5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -150 40 -150 {}
C {devices/lab_pin.sym} 40 -150 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l30 sig_type=std_logic lab=clki_t}
T {MXOR5 2.0/0.15} 50 -180 0 0 0.18 0.18 {}
T {output side, drives R1 directly} 50 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -70 0 0 {name=MXOR6 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -70 40 -70 {}
C {devices/lab_pin.sym} 40 -70 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -70 0 1 {name=l32 sig_type=std_logic lab=clkq_t}
T {MXOR6 2.0/0.15} 50 -100 0 0 0.18 0.18 {}
T {rail side, drives R1 directly} 50 -82 0 0 0.15 0.15 {}
N 20 -360 20 -380 {}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 20 -40 20 -20 {}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 20 -300 20 -280 {lab=xor_up1}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l35 sig_type=std_logic lab=xor_up1}
N 20 -220 20 -200 {lab=xor}
N 20 -200 20 -180 {lab=xor}
N 20 -120 20 -100 {lab=xor_dn1}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l36 sig_type=std_logic lab=xor_dn1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -330 0 0 {name=MXOR4 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 -330 340 -330 {}
C {devices/lab_pin.sym} 340 -330 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l38 sig_type=std_logic lab=clkq_b}
T {MXOR4 5.0/0.15} 350 -360 0 0 0.18 0.18 {}
T {rail side, sized so the average sits near VDD/2} 350 -342 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MXOR3 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 -250 340 -250 {}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -250 0 1 {name=l40 sig_type=std_logic lab=clki_t}
T {MXOR3 5.0/0.15} 350 -280 0 0 0.18 0.18 {}
T {output side, sized so the average sits near VDD/2} 350 -262 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MXOR7 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 -150 340 -150 {}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l42 sig_type=std_logic lab=clki_b}
T {MXOR7 2.0/0.15} 350 -180 0 0 0.18 0.18 {}
T {output side, drives R1 directly} 350 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -70 0 0 {name=MXOR8 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 -70 340 -70 {}
C {devices/lab_pin.sym} 340 -70 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l44 sig_type=std_logic lab=clkq_b}
T {MXOR8 2.0/0.15} 350 -100 0 0 0.18 0.18 {}
T {rail side, drives R1 directly} 350 -82 0 0 0.15 0.15 {}
N 320 -360 320 -380 {}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l45 sig_type=std_logic lab=VDD}
N 320 -40 320 -20 {}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l46 sig_type=std_logic lab=VSS}
N 320 -300 320 -280 {lab=xor_up2}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l47 sig_type=std_logic lab=xor_up2}
N 320 -220 320 -200 {lab=xor}
N 320 -200 320 -180 {lab=xor}
N 320 -120 320 -100 {lab=xor_dn2}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l48 sig_type=std_logic lab=xor_dn2}
N 20 -200 320 -200 {lab=xor}
N 320 -200 420 -200 {lab=xor}
N 420 -200 560 -200 {lab=xor}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l49 sig_type=std_logic lab=xor}
C {devices/capa.sym} 420 -170 0 0 {name=CW1 m=1 value=5f}
N 420 -140 420 -120 {}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {wire estimate 5f} 440 -180 0 0 0.15 0.15 {}
T {XNOR} -40 0 0 0 0.3 0.3 {}
T {Q takes the output end here, so both gates rise on their fast input} -40 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 110 0 0 {name=MXNOR2 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 110 40 110 {}
C {devices/lab_pin.sym} 40 110 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 110 0 1 {name=l52 sig_type=std_logic lab=clki_b}
T {MXNOR2 5.0/0.15} 50 80 0 0 0.18 0.18 {}
T {rail side, sized so the average sits near VDD/2} 50 98 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 190 0 0 {name=MXNOR1 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 190 40 190 {}
C {devices/lab_pin.sym} 40 190 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 190 0 1 {name=l54 sig_type=std_logic lab=clkq_b}
T {MXNOR1 5.0/0.15} 50 160 0 0 0.18 0.18 {}
T {output side, sized so the average sits near VDD/2} 50 178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 290 0 0 {name=MXNOR5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 290 40 290 {}
C {devices/lab_pin.sym} 40 290 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 290 0 1 {name=l56 sig_type=std_logic lab=clkq_t}
T {MXNOR5 2.0/0.15} 50 260 0 0 0.18 0.18 {}
T {output side, drives R1 directly} 50 278 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 370 0 0 {name=MXNOR6 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 370 40 370 {}
C {devices/lab_pin.sym} 40 370 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 370 0 1 {name=l58 sig_type=std_logic lab=clki_b}
T {MXNOR6 2.0/0.15} 50 340 0 0 0.18 0.18 {}
T {rail side, drives R1 directly} 50 358 0 0 0.15 0.15 {}
N 20 80 20 60 {}
C {devices/lab_pin.sym} 20 60 0 0 {name=l59 sig_type=std_logic lab=VDD}
N 20 400 20 420 {}
C {devices/lab_pin.sym} 20 420 0 0 {name=l60 sig_type=std_logic lab=VSS}
N 20 140 20 160 {lab=xnor_up1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l61 sig_type=std_logic lab=xnor_up1}
N 20 220 20 240 {lab=xnor}
N 20 240 20 260 {lab=xnor}
N 20 320 20 340 {lab=xnor_dn1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l62 sig_type=std_logic lab=xnor_dn1}
C {sky130_fd_pr/pfet_01v8.sym} 300 110 0 0 {name=MXNOR4 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 110 340 110 {}
C {devices/lab_pin.sym} 340 110 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 110 0 1 {name=l64 sig_type=std_logic lab=clki_t}
T {MXNOR4 5.0/0.15} 350 80 0 0 0.18 0.18 {}
T {rail side, sized so the average sits near VDD/2} 350 98 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 190 0 0 {name=MXNOR3 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 190 340 190 {}
C {devices/lab_pin.sym} 340 190 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 190 0 1 {name=l66 sig_type=std_logic lab=clkq_t}
T {MXNOR3 5.0/0.15} 350 160 0 0 0.18 0.18 {}
T {output side, sized so the average sits near VDD/2} 350 178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 290 0 0 {name=MXNOR7 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 290 340 290 {}
C {devices/lab_pin.sym} 340 290 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 290 0 1 {name=l68 sig_type=std_logic lab=clkq_b}
T {MXNOR7 2.0/0.15} 350 260 0 0 0.18 0.18 {}
T {output side, drives R1 directly} 350 278 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 370 0 0 {name=MXNOR8 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 370 340 370 {}
C {devices/lab_pin.sym} 340 370 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 370 0 1 {name=l70 sig_type=std_logic lab=clki_t}
T {MXNOR8 2.0/0.15} 350 340 0 0 0.18 0.18 {}
T {rail side, drives R1 directly} 350 358 0 0 0.15 0.15 {}
N 320 80 320 60 {}
C {devices/lab_pin.sym} 320 60 0 0 {name=l71 sig_type=std_logic lab=VDD}
N 320 400 320 420 {}
C {devices/lab_pin.sym} 320 420 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 320 140 320 160 {lab=xnor_up2}
C {devices/lab_pin.sym} 320 150 0 1 {name=l73 sig_type=std_logic lab=xnor_up2}
N 320 220 320 240 {lab=xnor}
N 320 240 320 260 {lab=xnor}
N 320 320 320 340 {lab=xnor_dn2}
C {devices/lab_pin.sym} 320 330 0 1 {name=l74 sig_type=std_logic lab=xnor_dn2}
N 20 240 320 240 {lab=xnor}
N 320 240 420 240 {lab=xnor}
N 420 240 560 240 {lab=xnor}
C {devices/lab_pin.sym} 320 240 0 0 {name=l75 sig_type=std_logic lab=xnor}
C {devices/capa.sym} 420 270 0 0 {name=CW2 m=1 value=5f}
N 420 300 420 320 {}
C {devices/lab_pin.sym} 420 320 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {wire estimate 5f} 440 260 0 0 0.15 0.15 {}
T {AVERAGE, XOR} 520 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 560 -170 0 0 {name=RXOR1 W=1.0 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {RXOR1 1/14.2} 580 -200 0 0 0.18 0.18 {}
T {5 k, four times the gate resistance} 580 -182 0 0 0.15 0.15 {}
N 560 -140 560 -120 {lab=xor_mid}
N 560 -120 680 -120 {lab=xor_mid}
N 680 -120 800 -120 {lab=xor_mid}
C {devices/lab_pin.sym} 740 -120 0 0 {name=l78 sig_type=std_logic lab=xor_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -90 0 0 {name=CXOR1 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
N 680 -60 680 -40 {}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {CXOR1 19.2x19.2} 700 -120 0 0 0.18 0.18 {}
T {0.75 pF, ripple under 1 mV at ff_cold} 700 -102 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 -90 0 0 {name=RXOR2 W=1.0 L=51.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -90 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {RXOR2 1/51.1} 820 -120 0 0 0.18 0.18 {}
T {17 k, the slow pole} 820 -102 0 0 0.15 0.15 {}
N 800 -60 800 -40 {}
N 800 -40 920 -40 {}
N 920 -40 1060 -40 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -10 0 0 {name=CXOR2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 920 20 920 40 {}
C {devices/lab_pin.sym} 920 40 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {CXOR2 9.85x9.85} 940 -40 0 0 0.18 0.18 {}
T {0.2 pF, absorbs comparator kickback} 940 -22 0 0 0.15 0.15 {}
T {AVERAGE, XNOR} 520 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 560 270 0 0 {name=RXNOR1 W=1.0 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 270 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {RXNOR1 1/14.2} 580 240 0 0 0.18 0.18 {}
T {5 k, four times the gate resistance} 580 258 0 0 0.15 0.15 {}
N 560 300 560 320 {lab=xnor_mid}
N 560 320 680 320 {lab=xnor_mid}
N 680 320 800 320 {lab=xnor_mid}
C {devices/lab_pin.sym} 740 320 0 0 {name=l83 sig_type=std_logic lab=xnor_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 350 0 0 {name=CXNOR1 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
N 680 380 680 400 {}
C {devices/lab_pin.sym} 680 400 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {CXNOR1 19.2x19.2} 700 320 0 0 0.18 0.18 {}
T {0.75 pF, ripple under 1 mV at ff_cold} 700 338 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 350 0 0 {name=RXNOR2 W=1.0 L=51.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 350 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {RXNOR2 1/51.1} 820 320 0 0 0.18 0.18 {}
T {17 k, the slow pole} 820 338 0 0 0.15 0.15 {}
N 800 380 800 400 {}
N 800 400 920 400 {}
N 920 400 1060 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 430 0 0 {name=CXNOR2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 920 460 920 480 {}
C {devices/lab_pin.sym} 920 480 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {CXNOR2 9.85x9.85} 940 400 0 0 0.18 0.18 {}
T {0.2 pF, absorbs comparator kickback} 940 418 0 0 0.15 0.15 {}
