v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=CLKI}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=CLKQ}
C {devices/opin.sym} -300 -180 0 0 {name=p5 lab=AVGP}
C {devices/opin.sym} -300 -150 0 0 {name=p6 lab=AVGN}
T {PHASE SPLITTERS} -40 -220 0 0 0.3 0.3 {}
T {The pass gate stands in for the inverter delay, so true and complement switch together.} -40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MI1 W=10.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -130 20 -150 {lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -70 20 -50 {lab=clki_b}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l2 sig_type=std_logic lab=clki_b}
N -20 -100 -40 -100 {lab=CLKI}
C {devices/lab_pin.sym} -40 -100 0 1 {name=l3 sig_type=std_logic lab=CLKI}
N 20 -100 40 -100 {lab=VDD}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MI1 10.0/0.15} -40 -40 0 0 0.2 0.2 {}
T {10/5, delay matched to pass gate} -40 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MI2 W=5.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 30 20 10 {lab=clki_b}
C {devices/lab_pin.sym} 20 10 0 0 {name=l5 sig_type=std_logic lab=clki_b}
N 20 90 20 110 {lab=VSS}
C {devices/lab_pin.sym} 20 110 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -20 60 -40 60 {lab=CLKI}
C {devices/lab_pin.sym} -40 60 0 1 {name=l7 sig_type=std_logic lab=CLKI}
N 20 60 40 60 {lab=VSS}
C {devices/lab_pin.sym} 40 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {MI2 5.0/0.15} -40 120 0 0 0.2 0.2 {}
T {10/5, delay matched to pass gate} -40 135 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -100 0 0 {name=MI3 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 240 -130 240 -150 {lab=clki_t}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l9 sig_type=std_logic lab=clki_t}
N 240 -70 240 -50 {lab=CLKI}
C {devices/lab_pin.sym} 240 -50 0 0 {name=l10 sig_type=std_logic lab=CLKI}
N 200 -100 180 -100 {lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 240 -100 260 -100 {lab=VSS}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {MI3 2.0/0.15} 180 -40 0 0 0.2 0.2 {}
T {pass gate, delay matches inverter} 180 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 60 0 0 {name=MI4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 240 30 240 10 {lab=CLKI}
C {devices/lab_pin.sym} 240 10 0 0 {name=l13 sig_type=std_logic lab=CLKI}
N 240 90 240 110 {lab=clki_t}
C {devices/lab_pin.sym} 240 110 0 0 {name=l14 sig_type=std_logic lab=clki_t}
N 200 60 180 60 {lab=VSS}
C {devices/lab_pin.sym} 180 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 240 60 260 60 {lab=VDD}
C {devices/lab_pin.sym} 260 60 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {MI4 4.0/0.15} 180 120 0 0 0.2 0.2 {}
T {pass gate, delay matches inverter} 180 135 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -100 0 0 {name=MQ1 W=10.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 460 -130 460 -150 {lab=VDD}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 460 -70 460 -50 {lab=clkq_b}
C {devices/lab_pin.sym} 460 -50 0 0 {name=l18 sig_type=std_logic lab=clkq_b}
N 420 -100 400 -100 {lab=CLKQ}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l19 sig_type=std_logic lab=CLKQ}
N 460 -100 480 -100 {lab=VDD}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {MQ1 10.0/0.15} 400 -40 0 0 0.2 0.2 {}
T {10/5, delay matched to pass gate} 400 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=MQ2 W=5.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 30 460 10 {lab=clkq_b}
C {devices/lab_pin.sym} 460 10 0 0 {name=l21 sig_type=std_logic lab=clkq_b}
N 460 90 460 110 {lab=VSS}
C {devices/lab_pin.sym} 460 110 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 420 60 400 60 {lab=CLKQ}
C {devices/lab_pin.sym} 400 60 0 1 {name=l23 sig_type=std_logic lab=CLKQ}
N 460 60 480 60 {lab=VSS}
C {devices/lab_pin.sym} 480 60 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MQ2 5.0/0.15} 400 120 0 0 0.2 0.2 {}
T {10/5, delay matched to pass gate} 400 135 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -100 0 0 {name=MQ3 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 680 -130 680 -150 {lab=clkq_t}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l25 sig_type=std_logic lab=clkq_t}
N 680 -70 680 -50 {lab=CLKQ}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l26 sig_type=std_logic lab=CLKQ}
N 640 -100 620 -100 {lab=VDD}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 680 -100 700 -100 {lab=VSS}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MQ3 2.0/0.15} 620 -40 0 0 0.2 0.2 {}
T {pass gate, delay matches inverter} 620 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 60 0 0 {name=MQ4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 680 30 680 10 {lab=CLKQ}
C {devices/lab_pin.sym} 680 10 0 0 {name=l29 sig_type=std_logic lab=CLKQ}
N 680 90 680 110 {lab=clkq_t}
C {devices/lab_pin.sym} 680 110 0 0 {name=l30 sig_type=std_logic lab=clkq_t}
N 640 60 620 60 {lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 680 60 700 60 {lab=VDD}
C {devices/lab_pin.sym} 700 60 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {MQ4 4.0/0.15} 620 120 0 0 0.2 0.2 {}
T {pass gate, delay matches inverter} 620 135 0 0 0.18 0.18 {}
T {XOR} 1000 -440 0 0 0.25 0.25 {}
T {XOR} 960 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MXOR1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 -30 1020 -50 {lab=xor_up1}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l33 sig_type=std_logic lab=xor_up1}
N 1020 30 1020 50 {lab=xor}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l34 sig_type=std_logic lab=xor}
N 980 0 960 0 {lab=clki_b}
C {devices/lab_pin.sym} 960 0 0 1 {name=l35 sig_type=std_logic lab=clki_b}
N 1020 0 1040 0 {lab=VDD}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {MXOR1 4.0/0.15} 960 60 0 0 0.2 0.2 {}
T {2 stacked, 1.4 k, drives R1 directly} 960 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=MXOR2 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 -190 1020 -210 {lab=VDD}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 1020 -130 1020 -110 {lab=xor_up1}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l38 sig_type=std_logic lab=xor_up1}
N 980 -160 960 -160 {lab=clkq_t}
C {devices/lab_pin.sym} 960 -160 0 1 {name=l39 sig_type=std_logic lab=clkq_t}
N 1020 -160 1040 -160 {lab=VDD}
C {devices/lab_pin.sym} 1040 -160 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {MXOR2 4.0/0.15} 960 -100 0 0 0.2 0.2 {}
T {2 stacked, 1.4 k, drives R1 directly} 960 -85 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 0 0 0 {name=MXOR3 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1240 -30 1240 -50 {lab=xor_up2}
C {devices/lab_pin.sym} 1240 -50 0 0 {name=l41 sig_type=std_logic lab=xor_up2}
N 1240 30 1240 50 {lab=xor}
C {devices/lab_pin.sym} 1240 50 0 0 {name=l42 sig_type=std_logic lab=xor}
N 1200 0 1180 0 {lab=clki_t}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l43 sig_type=std_logic lab=clki_t}
N 1240 0 1260 0 {lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {MXOR3 4.0/0.15} 1180 60 0 0 0.2 0.2 {}
T {2 stacked, 1.4 k, drives R1 directly} 1180 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -160 0 0 {name=MXOR4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1240 -190 1240 -210 {lab=VDD}
C {devices/lab_pin.sym} 1240 -210 0 0 {name=l45 sig_type=std_logic lab=VDD}
N 1240 -130 1240 -110 {lab=xor_up2}
C {devices/lab_pin.sym} 1240 -110 0 0 {name=l46 sig_type=std_logic lab=xor_up2}
N 1200 -160 1180 -160 {lab=clkq_b}
C {devices/lab_pin.sym} 1180 -160 0 1 {name=l47 sig_type=std_logic lab=clkq_b}
N 1240 -160 1260 -160 {lab=VDD}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {MXOR4 4.0/0.15} 1180 -100 0 0 0.2 0.2 {}
T {2 stacked, 1.4 k, drives R1 directly} 1180 -85 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MXOR5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 130 1020 110 {lab=xor}
C {devices/lab_pin.sym} 1020 110 0 0 {name=l49 sig_type=std_logic lab=xor}
N 1020 190 1020 210 {lab=xor_dn1}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l50 sig_type=std_logic lab=xor_dn1}
N 980 160 960 160 {lab=clki_t}
C {devices/lab_pin.sym} 960 160 0 1 {name=l51 sig_type=std_logic lab=clki_t}
N 1020 160 1040 160 {lab=VSS}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MXOR5 2.0/0.15} 960 220 0 0 0.2 0.2 {}
T {2 stacked, 1 k, drives R1 directly} 960 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MXOR6 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 290 1020 270 {lab=xor_dn1}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l53 sig_type=std_logic lab=xor_dn1}
N 1020 350 1020 370 {lab=VSS}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l54 sig_type=std_logic lab=VSS}
N 980 320 960 320 {lab=clkq_t}
C {devices/lab_pin.sym} 960 320 0 1 {name=l55 sig_type=std_logic lab=clkq_t}
N 1020 320 1040 320 {lab=VSS}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {MXOR6 2.0/0.15} 960 380 0 0 0.2 0.2 {}
T {2 stacked, 1 k, drives R1 directly} 960 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 160 0 0 {name=MXOR7 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1240 130 1240 110 {lab=xor}
C {devices/lab_pin.sym} 1240 110 0 0 {name=l57 sig_type=std_logic lab=xor}
N 1240 190 1240 210 {lab=xor_dn2}
C {devices/lab_pin.sym} 1240 210 0 0 {name=l58 sig_type=std_logic lab=xor_dn2}
N 1200 160 1180 160 {lab=clki_b}
C {devices/lab_pin.sym} 1180 160 0 1 {name=l59 sig_type=std_logic lab=clki_b}
N 1240 160 1260 160 {lab=VSS}
C {devices/lab_pin.sym} 1260 160 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {MXOR7 2.0/0.15} 1180 220 0 0 0.2 0.2 {}
T {2 stacked, 1 k, drives R1 directly} 1180 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 320 0 0 {name=MXOR8 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1240 290 1240 270 {lab=xor_dn2}
C {devices/lab_pin.sym} 1240 270 0 0 {name=l61 sig_type=std_logic lab=xor_dn2}
N 1240 350 1240 370 {lab=VSS}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l62 sig_type=std_logic lab=VSS}
N 1200 320 1180 320 {lab=clkq_b}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l63 sig_type=std_logic lab=clkq_b}
N 1240 320 1260 320 {lab=VSS}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {MXOR8 2.0/0.15} 1180 380 0 0 0.2 0.2 {}
T {2 stacked, 1 k, drives R1 directly} 1180 395 0 0 0.18 0.18 {}
T {XNOR} 1900 -440 0 0 0.25 0.25 {}
T {Q takes the output end of each stack here and I in the XOR, so that both gates rise on the fast input.} 1900 -410 0 0 0.2 0.2 {}
T {XNOR} 1860 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MXNOR1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1920 -30 1920 -50 {lab=xnor_up1}
C {devices/lab_pin.sym} 1920 -50 0 0 {name=l65 sig_type=std_logic lab=xnor_up1}
N 1920 30 1920 50 {lab=xnor}
C {devices/lab_pin.sym} 1920 50 0 0 {name=l66 sig_type=std_logic lab=xnor}
N 1880 0 1860 0 {lab=clkq_b}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l67 sig_type=std_logic lab=clkq_b}
N 1920 0 1940 0 {lab=VDD}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {MXNOR1 4.0/0.15} 1860 60 0 0 0.2 0.2 {}
T {2 stacked, 1.4 k, drives R1 directly} 1860 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -160 0 0 {name=MXNOR2 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1920 -190 1920 -210 {lab=VDD}
C {devices/lab_pin.sym} 1920 -210 0 0 {name=l69 sig_type=std_logic lab=VDD}
N 1920 -130 1920 -110 {lab=xnor_up1}
C {devices/lab_pin.sym} 1920 -110 0 0 {name=l70 sig_type=std_logic lab=xnor_up1}
N 1880 -160 1860 -160 {lab=clki_b}
C {devices/lab_pin.sym} 1860 -160 0 1 {name=l71 sig_type=std_logic lab=clki_b}
N 1920 -160 1940 -160 {lab=VDD}
C {devices/lab_pin.sym} 1940 -160 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {MXNOR2 4.0/0.15} 1860 -100 0 0 0.2 0.2 {}
T {2 stacked, 1.4 k, drives R1 directly} 1860 -85 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=MXNOR3 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2140 -30 2140 -50 {lab=xnor_up2}
C {devices/lab_pin.sym} 2140 -50 0 0 {name=l73 sig_type=std_logic lab=xnor_up2}
N 2140 30 2140 50 {lab=xnor}
C {devices/lab_pin.sym} 2140 50 0 0 {name=l74 sig_type=std_logic lab=xnor}
N 2100 0 2080 0 {lab=clkq_t}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l75 sig_type=std_logic lab=clkq_t}
N 2140 0 2160 0 {lab=VDD}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {MXNOR3 4.0/0.15} 2080 60 0 0 0.2 0.2 {}
T {2 stacked, 1.4 k, drives R1 directly} 2080 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -160 0 0 {name=MXNOR4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2140 -190 2140 -210 {lab=VDD}
C {devices/lab_pin.sym} 2140 -210 0 0 {name=l77 sig_type=std_logic lab=VDD}
N 2140 -130 2140 -110 {lab=xnor_up2}
C {devices/lab_pin.sym} 2140 -110 0 0 {name=l78 sig_type=std_logic lab=xnor_up2}
N 2100 -160 2080 -160 {lab=clki_t}
C {devices/lab_pin.sym} 2080 -160 0 1 {name=l79 sig_type=std_logic lab=clki_t}
N 2140 -160 2160 -160 {lab=VDD}
C {devices/lab_pin.sym} 2160 -160 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {MXNOR4 4.0/0.15} 2080 -100 0 0 0.2 0.2 {}
T {2 stacked, 1.4 k, drives R1 directly} 2080 -85 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MXNOR5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1920 130 1920 110 {lab=xnor}
C {devices/lab_pin.sym} 1920 110 0 0 {name=l81 sig_type=std_logic lab=xnor}
N 1920 190 1920 210 {lab=xnor_dn1}
C {devices/lab_pin.sym} 1920 210 0 0 {name=l82 sig_type=std_logic lab=xnor_dn1}
N 1880 160 1860 160 {lab=clkq_t}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l83 sig_type=std_logic lab=clkq_t}
N 1920 160 1940 160 {lab=VSS}
C {devices/lab_pin.sym} 1940 160 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {MXNOR5 2.0/0.15} 1860 220 0 0 0.2 0.2 {}
T {2 stacked, 1 k, drives R1 directly} 1860 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MXNOR6 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1920 290 1920 270 {lab=xnor_dn1}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l85 sig_type=std_logic lab=xnor_dn1}
N 1920 350 1920 370 {lab=VSS}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l86 sig_type=std_logic lab=VSS}
N 1880 320 1860 320 {lab=clki_b}
C {devices/lab_pin.sym} 1860 320 0 1 {name=l87 sig_type=std_logic lab=clki_b}
N 1920 320 1940 320 {lab=VSS}
C {devices/lab_pin.sym} 1940 320 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {MXNOR6 2.0/0.15} 1860 380 0 0 0.2 0.2 {}
T {2 stacked, 1 k, drives R1 directly} 1860 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 160 0 0 {name=MXNOR7 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2140 130 2140 110 {lab=xnor}
C {devices/lab_pin.sym} 2140 110 0 0 {name=l89 sig_type=std_logic lab=xnor}
N 2140 190 2140 210 {lab=xnor_dn2}
C {devices/lab_pin.sym} 2140 210 0 0 {name=l90 sig_type=std_logic lab=xnor_dn2}
N 2100 160 2080 160 {lab=clkq_b}
C {devices/lab_pin.sym} 2080 160 0 1 {name=l91 sig_type=std_logic lab=clkq_b}
N 2140 160 2160 160 {lab=VSS}
C {devices/lab_pin.sym} 2160 160 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {MXNOR7 2.0/0.15} 2080 220 0 0 0.2 0.2 {}
T {2 stacked, 1 k, drives R1 directly} 2080 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 320 0 0 {name=MXNOR8 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2140 290 2140 270 {lab=xnor_dn2}
C {devices/lab_pin.sym} 2140 270 0 0 {name=l93 sig_type=std_logic lab=xnor_dn2}
N 2140 350 2140 370 {lab=VSS}
C {devices/lab_pin.sym} 2140 370 0 0 {name=l94 sig_type=std_logic lab=VSS}
N 2100 320 2080 320 {lab=clki_t}
C {devices/lab_pin.sym} 2080 320 0 1 {name=l95 sig_type=std_logic lab=clki_t}
N 2140 320 2160 320 {lab=VSS}
C {devices/lab_pin.sym} 2160 320 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {MXNOR8 2.0/0.15} 2080 380 0 0 0.2 0.2 {}
T {2 stacked, 1 k, drives R1 directly} 2080 395 0 0 0.18 0.18 {}
T {AVERAGES} -40 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RXOR1 W=1.0 L=14.2 model=res_high_po spiceprefix=X mult=1}
N 0 670 0 650 {lab=xor}
C {devices/lab_pin.sym} 0 650 0 0 {name=l97 sig_type=std_logic lab=xor}
N 0 730 0 750 {lab=xor_mid}
C {devices/lab_pin.sym} 0 750 0 0 {name=l98 sig_type=std_logic lab=xor_mid}
N -20 700 -40 700 {lab=VSS}
C {devices/lab_pin.sym} -40 700 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {RXOR1 1.0/14.2} -40 760 0 0 0.2 0.2 {}
T {5 k, 4x the gate resistance} -40 775 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 700 0 0 {name=CXOR1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
N 160 670 160 650 {lab=xor_mid}
C {devices/lab_pin.sym} 160 650 0 0 {name=l100 sig_type=std_logic lab=xor_mid}
N 160 730 160 750 {lab=VSS}
C {devices/lab_pin.sym} 160 750 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {CXOR1 15.66x15.66} 120 760 0 0 0.2 0.2 {}
T {0.5 pF, ripple 0.6 mV at 4 GHz} 120 775 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 320 700 0 0 {name=RXOR2 W=1.0 L=51.1 model=res_high_po spiceprefix=X mult=1}
N 320 670 320 650 {lab=xor_mid}
C {devices/lab_pin.sym} 320 650 0 0 {name=l102 sig_type=std_logic lab=xor_mid}
N 320 730 320 750 {lab=AVGP}
C {devices/lab_pin.sym} 320 750 0 0 {name=l103 sig_type=std_logic lab=AVGP}
N 300 700 280 700 {lab=VSS}
C {devices/lab_pin.sym} 280 700 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {RXOR2 1.0/51.1} 280 760 0 0 0.2 0.2 {}
T {17 k, sets the slow pole near 22 MHz} 280 775 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 700 0 0 {name=CXOR2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 480 670 480 650 {lab=AVGP}
C {devices/lab_pin.sym} 480 650 0 0 {name=l105 sig_type=std_logic lab=AVGP}
N 480 730 480 750 {lab=VSS}
C {devices/lab_pin.sym} 480 750 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {CXOR2 9.85x9.85} 440 760 0 0 0.2 0.2 {}
T {0.2 pF, bounds comparator kickback} 440 775 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=RXNOR1 W=1.0 L=14.2 model=res_high_po spiceprefix=X mult=1}
N 800 670 800 650 {lab=xnor}
C {devices/lab_pin.sym} 800 650 0 0 {name=l107 sig_type=std_logic lab=xnor}
N 800 730 800 750 {lab=xnor_mid}
C {devices/lab_pin.sym} 800 750 0 0 {name=l108 sig_type=std_logic lab=xnor_mid}
N 780 700 760 700 {lab=VSS}
C {devices/lab_pin.sym} 760 700 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {RXNOR1 1.0/14.2} 760 760 0 0 0.2 0.2 {}
T {5 k, 4x the gate resistance} 760 775 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 700 0 0 {name=CXNOR1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
N 960 670 960 650 {lab=xnor_mid}
C {devices/lab_pin.sym} 960 650 0 0 {name=l110 sig_type=std_logic lab=xnor_mid}
N 960 730 960 750 {lab=VSS}
C {devices/lab_pin.sym} 960 750 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {CXNOR1 15.66x15.66} 920 760 0 0 0.2 0.2 {}
T {0.5 pF, ripple 0.6 mV at 4 GHz} 920 775 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1120 700 0 0 {name=RXNOR2 W=1.0 L=51.1 model=res_high_po spiceprefix=X mult=1}
N 1120 670 1120 650 {lab=xnor_mid}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l112 sig_type=std_logic lab=xnor_mid}
N 1120 730 1120 750 {lab=AVGN}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l113 sig_type=std_logic lab=AVGN}
N 1100 700 1080 700 {lab=VSS}
C {devices/lab_pin.sym} 1080 700 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {RXNOR2 1.0/51.1} 1080 760 0 0 0.2 0.2 {}
T {17 k, sets the slow pole near 22 MHz} 1080 775 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 700 0 0 {name=CXNOR2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 1280 670 1280 650 {lab=AVGN}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l115 sig_type=std_logic lab=AVGN}
N 1280 730 1280 750 {lab=VSS}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {CXNOR2 9.85x9.85} 1240 760 0 0 0.2 0.2 {}
T {0.2 pF, bounds comparator kickback} 1240 775 0 0 0.18 0.18 {}
C {devices/capa.sym} 1600 700 0 0 {name=CW1 m=1 value=5f}
N 1600 670 1600 650 {lab=xor}
C {devices/lab_pin.sym} 1600 650 0 0 {name=l117 sig_type=std_logic lab=xor}
N 1600 730 1600 750 {lab=VSS}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {wire estimate 5f} 1560 760 0 0 0.18 0.18 {}
C {devices/capa.sym} 1750 700 0 0 {name=CW2 m=1 value=5f}
N 1750 670 1750 650 {lab=xnor}
C {devices/lab_pin.sym} 1750 650 0 0 {name=l119 sig_type=std_logic lab=xnor}
N 1750 730 1750 750 {lab=VSS}
C {devices/lab_pin.sym} 1750 750 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {wire estimate 5f} 1710 760 0 0 0.18 0.18 {}
C {devices/capa.sym} 1600 950 0 0 {name=CW3 m=1 value=3f}
N 1600 920 1600 900 {lab=clki_b}
C {devices/lab_pin.sym} 1600 900 0 0 {name=l121 sig_type=std_logic lab=clki_b}
N 1600 980 1600 1000 {lab=VSS}
C {devices/lab_pin.sym} 1600 1000 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {wire estimate 3f} 1560 1010 0 0 0.18 0.18 {}
C {devices/capa.sym} 1750 950 0 0 {name=CW4 m=1 value=3f}
N 1750 920 1750 900 {lab=clkq_b}
C {devices/lab_pin.sym} 1750 900 0 0 {name=l123 sig_type=std_logic lab=clkq_b}
N 1750 980 1750 1000 {lab=VSS}
C {devices/lab_pin.sym} 1750 1000 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {wire estimate 3f} 1710 1010 0 0 0.18 0.18 {}
C {devices/capa.sym} 2050 700 0 0 {name=CW7 m=1 value=3f}
N 2050 670 2050 650 {lab=clki_t}
C {devices/lab_pin.sym} 2050 650 0 0 {name=l125 sig_type=std_logic lab=clki_t}
N 2050 730 2050 750 {lab=VSS}
C {devices/lab_pin.sym} 2050 750 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {wire estimate 3f} 2010 760 0 0 0.18 0.18 {}
C {devices/capa.sym} 2050 950 0 0 {name=CW8 m=1 value=3f}
N 2050 920 2050 900 {lab=clkq_t}
C {devices/lab_pin.sym} 2050 900 0 0 {name=l127 sig_type=std_logic lab=clkq_t}
N 2050 980 2050 1000 {lab=VSS}
C {devices/lab_pin.sym} 2050 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {wire estimate 3f} 2010 1010 0 0 0.18 0.18 {}
