v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=OUT}
T {STAGE 1} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1A W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=stage1_xtop}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=stage1_xtop}
N -20 0 -40 0 {lab=stage1_qb}
C {devices/lab_pin.sym} -40 0 0 1 {name=l3 sig_type=std_logic lab=stage1_qb}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {M1A 1.5/0.15} -40 60 0 0 0.2 0.2 {}
T {data pfet, sized for 3 GHz toggle at ss_hot} -40 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M1B W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 130 20 110 {lab=stage1_xtop}
C {devices/lab_pin.sym} 20 110 0 0 {name=l5 sig_type=std_logic lab=stage1_xtop}
N 20 190 20 210 {lab=stage1_x}
C {devices/lab_pin.sym} 20 210 0 0 {name=l6 sig_type=std_logic lab=stage1_x}
N -20 160 -40 160 {lab=CLK}
C {devices/lab_pin.sym} -40 160 0 1 {name=l7 sig_type=std_logic lab=CLK}
N 20 160 40 160 {lab=VDD}
C {devices/lab_pin.sym} 40 160 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {M1B 1.5/0.15} -40 220 0 0 0.2 0.2 {}
T {clock pfet, same as data pfet} -40 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M1C W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 290 20 270 {lab=stage1_x}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=stage1_x}
N 20 350 20 370 {lab=VSS}
C {devices/lab_pin.sym} 20 370 0 0 {name=l10 sig_type=std_logic lab=VSS}
N -20 320 -40 320 {lab=stage1_qb}
C {devices/lab_pin.sym} -40 320 0 1 {name=l11 sig_type=std_logic lab=stage1_qb}
N 20 320 40 320 {lab=VSS}
C {devices/lab_pin.sym} 40 320 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {M1C 0.84/0.15} -40 380 0 0 0.2 0.2 {}
T {only discharges x, half of data pfet} -40 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=M1D W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 240 -30 240 -50 {lab=VDD}
C {devices/lab_pin.sym} 240 -50 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 240 30 240 50 {lab=stage1_y}
C {devices/lab_pin.sym} 240 50 0 0 {name=l14 sig_type=std_logic lab=stage1_y}
N 200 0 180 0 {lab=CLK}
C {devices/lab_pin.sym} 180 0 0 1 {name=l15 sig_type=std_logic lab=CLK}
N 240 0 260 0 {lab=VDD}
C {devices/lab_pin.sym} 260 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {M1D 1.5/0.15} 180 60 0 0 0.2 0.2 {}
T {precharge of y} 180 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 160 0 0 {name=M1E W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 240 130 240 110 {lab=stage1_y}
C {devices/lab_pin.sym} 240 110 0 0 {name=l17 sig_type=std_logic lab=stage1_y}
N 240 190 240 210 {lab=stage1_yfoot}
C {devices/lab_pin.sym} 240 210 0 0 {name=l18 sig_type=std_logic lab=stage1_yfoot}
N 200 160 180 160 {lab=stage1_x}
C {devices/lab_pin.sym} 180 160 0 1 {name=l19 sig_type=std_logic lab=stage1_x}
N 240 160 260 160 {lab=VSS}
C {devices/lab_pin.sym} 260 160 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M1E 1.26/0.15} 180 220 0 0 0.2 0.2 {}
T {stacked, wider than data nfet} 180 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 320 0 0 {name=M1F W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 240 290 240 270 {lab=stage1_yfoot}
C {devices/lab_pin.sym} 240 270 0 0 {name=l21 sig_type=std_logic lab=stage1_yfoot}
N 240 350 240 370 {lab=VSS}
C {devices/lab_pin.sym} 240 370 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 200 320 180 320 {lab=CLK}
C {devices/lab_pin.sym} 180 320 0 1 {name=l23 sig_type=std_logic lab=CLK}
N 240 320 260 320 {lab=VSS}
C {devices/lab_pin.sym} 260 320 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {M1F 1.26/0.15} 180 380 0 0 0.2 0.2 {}
T {clock foot of y} 180 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M1G W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 460 -30 460 -50 {lab=VDD}
C {devices/lab_pin.sym} 460 -50 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 460 30 460 50 {lab=stage1_qb}
C {devices/lab_pin.sym} 460 50 0 0 {name=l26 sig_type=std_logic lab=stage1_qb}
N 420 0 400 0 {lab=stage1_y}
C {devices/lab_pin.sym} 400 0 0 1 {name=l27 sig_type=std_logic lab=stage1_y}
N 460 0 480 0 {lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {M1G 2.0/0.15} 400 60 0 0 0.2 0.2 {}
T {pulls qb up, also drives D} 400 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=M1H W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 130 460 110 {lab=stage1_qb}
C {devices/lab_pin.sym} 460 110 0 0 {name=l29 sig_type=std_logic lab=stage1_qb}
N 460 190 460 210 {lab=stage1_qbfoot}
C {devices/lab_pin.sym} 460 210 0 0 {name=l30 sig_type=std_logic lab=stage1_qbfoot}
N 420 160 400 160 {lab=CLK}
C {devices/lab_pin.sym} 400 160 0 1 {name=l31 sig_type=std_logic lab=CLK}
N 460 160 480 160 {lab=VSS}
C {devices/lab_pin.sym} 480 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {M1H 1.26/0.15} 400 220 0 0 0.2 0.2 {}
T {stacked pair matches y stack} 400 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 320 0 0 {name=M1I W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 290 460 270 {lab=stage1_qbfoot}
C {devices/lab_pin.sym} 460 270 0 0 {name=l33 sig_type=std_logic lab=stage1_qbfoot}
N 460 350 460 370 {lab=VSS}
C {devices/lab_pin.sym} 460 370 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 420 320 400 320 {lab=stage1_y}
C {devices/lab_pin.sym} 400 320 0 1 {name=l35 sig_type=std_logic lab=stage1_y}
N 460 320 480 320 {lab=VSS}
C {devices/lab_pin.sym} 480 320 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {M1I 1.26/0.15} 400 380 0 0 0.2 0.2 {}
T {stacked pair matches y stack} 400 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M1J W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 680 -30 680 -50 {lab=VDD}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 680 30 680 50 {lab=clk2}
C {devices/lab_pin.sym} 680 50 0 0 {name=l38 sig_type=std_logic lab=clk2}
N 640 0 620 0 {lab=stage1_qb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l39 sig_type=std_logic lab=stage1_qb}
N 680 0 700 0 {lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {M1J 1.5/0.15} 620 60 0 0 0.2 0.2 {}
T {buffer, drives next clock} 620 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=M1K W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 680 130 680 110 {lab=clk2}
C {devices/lab_pin.sym} 680 110 0 0 {name=l41 sig_type=std_logic lab=clk2}
N 680 190 680 210 {lab=VSS}
C {devices/lab_pin.sym} 680 210 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 640 160 620 160 {lab=stage1_qb}
C {devices/lab_pin.sym} 620 160 0 1 {name=l43 sig_type=std_logic lab=stage1_qb}
N 680 160 700 160 {lab=VSS}
C {devices/lab_pin.sym} 700 160 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {M1K 0.75/0.15} 620 220 0 0 0.2 0.2 {}
T {buffer, p/n 2 for equal edges} 620 235 0 0 0.18 0.18 {}
T {STAGE 2} 860 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M2A W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 -30 920 -50 {lab=VDD}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l45 sig_type=std_logic lab=VDD}
N 920 30 920 50 {lab=stage2_xtop}
C {devices/lab_pin.sym} 920 50 0 0 {name=l46 sig_type=std_logic lab=stage2_xtop}
N 880 0 860 0 {lab=stage2_qb}
C {devices/lab_pin.sym} 860 0 0 1 {name=l47 sig_type=std_logic lab=stage2_qb}
N 920 0 940 0 {lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {M2A 1.0/0.15} 860 60 0 0 0.2 0.2 {}
T {data pfet, half rate of stage 1} 860 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=M2B W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 130 920 110 {lab=stage2_xtop}
C {devices/lab_pin.sym} 920 110 0 0 {name=l49 sig_type=std_logic lab=stage2_xtop}
N 920 190 920 210 {lab=stage2_x}
C {devices/lab_pin.sym} 920 210 0 0 {name=l50 sig_type=std_logic lab=stage2_x}
N 880 160 860 160 {lab=clk2}
C {devices/lab_pin.sym} 860 160 0 1 {name=l51 sig_type=std_logic lab=clk2}
N 920 160 940 160 {lab=VDD}
C {devices/lab_pin.sym} 940 160 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {M2B 1.0/0.15} 860 220 0 0 0.2 0.2 {}
T {clock pfet, same as data pfet} 860 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=M2C W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 290 920 270 {lab=stage2_x}
C {devices/lab_pin.sym} 920 270 0 0 {name=l53 sig_type=std_logic lab=stage2_x}
N 920 350 920 370 {lab=VSS}
C {devices/lab_pin.sym} 920 370 0 0 {name=l54 sig_type=std_logic lab=VSS}
N 880 320 860 320 {lab=stage2_qb}
C {devices/lab_pin.sym} 860 320 0 1 {name=l55 sig_type=std_logic lab=stage2_qb}
N 920 320 940 320 {lab=VSS}
C {devices/lab_pin.sym} 940 320 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {M2C 0.55/0.15} 860 380 0 0 0.2 0.2 {}
T {only discharges x, half of data pfet} 860 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=M2D W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1140 -30 1140 -50 {lab=VDD}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l57 sig_type=std_logic lab=VDD}
N 1140 30 1140 50 {lab=stage2_y}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l58 sig_type=std_logic lab=stage2_y}
N 1100 0 1080 0 {lab=clk2}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l59 sig_type=std_logic lab=clk2}
N 1140 0 1160 0 {lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {M2D 1.0/0.15} 1080 60 0 0 0.2 0.2 {}
T {precharge of y} 1080 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 160 0 0 {name=M2E W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1140 130 1140 110 {lab=stage2_y}
C {devices/lab_pin.sym} 1140 110 0 0 {name=l61 sig_type=std_logic lab=stage2_y}
N 1140 190 1140 210 {lab=stage2_yfoot}
C {devices/lab_pin.sym} 1140 210 0 0 {name=l62 sig_type=std_logic lab=stage2_yfoot}
N 1100 160 1080 160 {lab=stage2_x}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l63 sig_type=std_logic lab=stage2_x}
N 1140 160 1160 160 {lab=VSS}
C {devices/lab_pin.sym} 1160 160 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {M2E 0.84/0.15} 1080 220 0 0 0.2 0.2 {}
T {stacked, wider than data nfet} 1080 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=M2F W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1140 290 1140 270 {lab=stage2_yfoot}
C {devices/lab_pin.sym} 1140 270 0 0 {name=l65 sig_type=std_logic lab=stage2_yfoot}
N 1140 350 1140 370 {lab=VSS}
C {devices/lab_pin.sym} 1140 370 0 0 {name=l66 sig_type=std_logic lab=VSS}
N 1100 320 1080 320 {lab=clk2}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l67 sig_type=std_logic lab=clk2}
N 1140 320 1160 320 {lab=VSS}
C {devices/lab_pin.sym} 1160 320 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {M2F 0.84/0.15} 1080 380 0 0 0.2 0.2 {}
T {clock foot of y} 1080 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 0 0 0 {name=M2G W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1360 -30 1360 -50 {lab=VDD}
C {devices/lab_pin.sym} 1360 -50 0 0 {name=l69 sig_type=std_logic lab=VDD}
N 1360 30 1360 50 {lab=stage2_qb}
C {devices/lab_pin.sym} 1360 50 0 0 {name=l70 sig_type=std_logic lab=stage2_qb}
N 1320 0 1300 0 {lab=stage2_y}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l71 sig_type=std_logic lab=stage2_y}
N 1360 0 1380 0 {lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {M2G 1.26/0.15} 1300 60 0 0 0.2 0.2 {}
T {pulls qb up, also drives D} 1300 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 160 0 0 {name=M2H W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1360 130 1360 110 {lab=stage2_qb}
C {devices/lab_pin.sym} 1360 110 0 0 {name=l73 sig_type=std_logic lab=stage2_qb}
N 1360 190 1360 210 {lab=stage2_qbfoot}
C {devices/lab_pin.sym} 1360 210 0 0 {name=l74 sig_type=std_logic lab=stage2_qbfoot}
N 1320 160 1300 160 {lab=clk2}
C {devices/lab_pin.sym} 1300 160 0 1 {name=l75 sig_type=std_logic lab=clk2}
N 1360 160 1380 160 {lab=VSS}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {M2H 0.84/0.15} 1300 220 0 0 0.2 0.2 {}
T {stacked pair matches y stack} 1300 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=M2I W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1360 290 1360 270 {lab=stage2_qbfoot}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l77 sig_type=std_logic lab=stage2_qbfoot}
N 1360 350 1360 370 {lab=VSS}
C {devices/lab_pin.sym} 1360 370 0 0 {name=l78 sig_type=std_logic lab=VSS}
N 1320 320 1300 320 {lab=stage2_y}
C {devices/lab_pin.sym} 1300 320 0 1 {name=l79 sig_type=std_logic lab=stage2_y}
N 1360 320 1380 320 {lab=VSS}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {M2I 0.84/0.15} 1300 380 0 0 0.2 0.2 {}
T {stacked pair matches y stack} 1300 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M2J W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1580 -30 1580 -50 {lab=VDD}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l81 sig_type=std_logic lab=VDD}
N 1580 30 1580 50 {lab=clk3}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l82 sig_type=std_logic lab=clk3}
N 1540 0 1520 0 {lab=stage2_qb}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l83 sig_type=std_logic lab=stage2_qb}
N 1580 0 1600 0 {lab=VDD}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {M2J 1.0/0.15} 1520 60 0 0 0.2 0.2 {}
T {buffer, drives next clock} 1520 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=M2K W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1580 130 1580 110 {lab=clk3}
C {devices/lab_pin.sym} 1580 110 0 0 {name=l85 sig_type=std_logic lab=clk3}
N 1580 190 1580 210 {lab=VSS}
C {devices/lab_pin.sym} 1580 210 0 0 {name=l86 sig_type=std_logic lab=VSS}
N 1540 160 1520 160 {lab=stage2_qb}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l87 sig_type=std_logic lab=stage2_qb}
N 1580 160 1600 160 {lab=VSS}
C {devices/lab_pin.sym} 1600 160 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {M2K 0.5/0.15} 1520 220 0 0 0.2 0.2 {}
T {buffer, p/n 2 for equal edges} 1520 235 0 0 0.18 0.18 {}
T {STAGE 3} 1760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M3A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1820 -30 1820 -50 {lab=VDD}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l89 sig_type=std_logic lab=VDD}
N 1820 30 1820 50 {lab=stage3_xtop}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l90 sig_type=std_logic lab=stage3_xtop}
N 1780 0 1760 0 {lab=stage3_qb}
C {devices/lab_pin.sym} 1760 0 0 1 {name=l91 sig_type=std_logic lab=stage3_qb}
N 1820 0 1840 0 {lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {M3A 0.84/0.15} 1760 60 0 0 0.2 0.2 {}
T {data pfet, low rate, near minimum} 1760 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=M3B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1820 130 1820 110 {lab=stage3_xtop}
C {devices/lab_pin.sym} 1820 110 0 0 {name=l93 sig_type=std_logic lab=stage3_xtop}
N 1820 190 1820 210 {lab=stage3_x}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l94 sig_type=std_logic lab=stage3_x}
N 1780 160 1760 160 {lab=clk3}
C {devices/lab_pin.sym} 1760 160 0 1 {name=l95 sig_type=std_logic lab=clk3}
N 1820 160 1840 160 {lab=VDD}
C {devices/lab_pin.sym} 1840 160 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {M3B 0.84/0.15} 1760 220 0 0 0.2 0.2 {}
T {clock pfet, same as data pfet} 1760 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=M3C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 290 1820 270 {lab=stage3_x}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l97 sig_type=std_logic lab=stage3_x}
N 1820 350 1820 370 {lab=VSS}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l98 sig_type=std_logic lab=VSS}
N 1780 320 1760 320 {lab=stage3_qb}
C {devices/lab_pin.sym} 1760 320 0 1 {name=l99 sig_type=std_logic lab=stage3_qb}
N 1820 320 1840 320 {lab=VSS}
C {devices/lab_pin.sym} 1840 320 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {M3C 0.42/0.15} 1760 380 0 0 0.2 0.2 {}
T {only discharges x, half of data pfet} 1760 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=M3D W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2040 -30 2040 -50 {lab=VDD}
C {devices/lab_pin.sym} 2040 -50 0 0 {name=l101 sig_type=std_logic lab=VDD}
N 2040 30 2040 50 {lab=stage3_y}
C {devices/lab_pin.sym} 2040 50 0 0 {name=l102 sig_type=std_logic lab=stage3_y}
N 2000 0 1980 0 {lab=clk3}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l103 sig_type=std_logic lab=clk3}
N 2040 0 2060 0 {lab=VDD}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {M3D 0.84/0.15} 1980 60 0 0 0.2 0.2 {}
T {precharge of y} 1980 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 160 0 0 {name=M3E W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2040 130 2040 110 {lab=stage3_y}
C {devices/lab_pin.sym} 2040 110 0 0 {name=l105 sig_type=std_logic lab=stage3_y}
N 2040 190 2040 210 {lab=stage3_yfoot}
C {devices/lab_pin.sym} 2040 210 0 0 {name=l106 sig_type=std_logic lab=stage3_yfoot}
N 2000 160 1980 160 {lab=stage3_x}
C {devices/lab_pin.sym} 1980 160 0 1 {name=l107 sig_type=std_logic lab=stage3_x}
N 2040 160 2060 160 {lab=VSS}
C {devices/lab_pin.sym} 2060 160 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {M3E 0.55/0.15} 1980 220 0 0 0.2 0.2 {}
T {stacked, wider than data nfet} 1980 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 320 0 0 {name=M3F W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2040 290 2040 270 {lab=stage3_yfoot}
C {devices/lab_pin.sym} 2040 270 0 0 {name=l109 sig_type=std_logic lab=stage3_yfoot}
N 2040 350 2040 370 {lab=VSS}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l110 sig_type=std_logic lab=VSS}
N 2000 320 1980 320 {lab=clk3}
C {devices/lab_pin.sym} 1980 320 0 1 {name=l111 sig_type=std_logic lab=clk3}
N 2040 320 2060 320 {lab=VSS}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {M3F 0.55/0.15} 1980 380 0 0 0.2 0.2 {}
T {clock foot of y} 1980 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M3G W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2260 -30 2260 -50 {lab=VDD}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l113 sig_type=std_logic lab=VDD}
N 2260 30 2260 50 {lab=stage3_qb}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l114 sig_type=std_logic lab=stage3_qb}
N 2220 0 2200 0 {lab=stage3_y}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l115 sig_type=std_logic lab=stage3_y}
N 2260 0 2280 0 {lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {M3G 0.84/0.15} 2200 60 0 0 0.2 0.2 {}
T {pulls qb up, also drives D} 2200 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 160 0 0 {name=M3H W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2260 130 2260 110 {lab=stage3_qb}
C {devices/lab_pin.sym} 2260 110 0 0 {name=l117 sig_type=std_logic lab=stage3_qb}
N 2260 190 2260 210 {lab=stage3_qbfoot}
C {devices/lab_pin.sym} 2260 210 0 0 {name=l118 sig_type=std_logic lab=stage3_qbfoot}
N 2220 160 2200 160 {lab=clk3}
C {devices/lab_pin.sym} 2200 160 0 1 {name=l119 sig_type=std_logic lab=clk3}
N 2260 160 2280 160 {lab=VSS}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {M3H 0.55/0.15} 2200 220 0 0 0.2 0.2 {}
T {stacked pair matches y stack} 2200 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 320 0 0 {name=M3I W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2260 290 2260 270 {lab=stage3_qbfoot}
C {devices/lab_pin.sym} 2260 270 0 0 {name=l121 sig_type=std_logic lab=stage3_qbfoot}
N 2260 350 2260 370 {lab=VSS}
C {devices/lab_pin.sym} 2260 370 0 0 {name=l122 sig_type=std_logic lab=VSS}
N 2220 320 2200 320 {lab=stage3_y}
C {devices/lab_pin.sym} 2200 320 0 1 {name=l123 sig_type=std_logic lab=stage3_y}
N 2260 320 2280 320 {lab=VSS}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {M3I 0.55/0.15} 2200 380 0 0 0.2 0.2 {}
T {stacked pair matches y stack} 2200 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 0 0 0 {name=M3J W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2480 -30 2480 -50 {lab=VDD}
C {devices/lab_pin.sym} 2480 -50 0 0 {name=l125 sig_type=std_logic lab=VDD}
N 2480 30 2480 50 {lab=clk4}
C {devices/lab_pin.sym} 2480 50 0 0 {name=l126 sig_type=std_logic lab=clk4}
N 2440 0 2420 0 {lab=stage3_qb}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l127 sig_type=std_logic lab=stage3_qb}
N 2480 0 2500 0 {lab=VDD}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {M3J 0.84/0.15} 2420 60 0 0 0.2 0.2 {}
T {buffer, drives next clock} 2420 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 160 0 0 {name=M3K W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2480 130 2480 110 {lab=clk4}
C {devices/lab_pin.sym} 2480 110 0 0 {name=l129 sig_type=std_logic lab=clk4}
N 2480 190 2480 210 {lab=VSS}
C {devices/lab_pin.sym} 2480 210 0 0 {name=l130 sig_type=std_logic lab=VSS}
N 2440 160 2420 160 {lab=stage3_qb}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l131 sig_type=std_logic lab=stage3_qb}
N 2480 160 2500 160 {lab=VSS}
C {devices/lab_pin.sym} 2500 160 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {M3K 0.42/0.15} 2420 220 0 0 0.2 0.2 {}
T {buffer, p/n 2 for equal edges} 2420 235 0 0 0.18 0.18 {}
T {STAGE 4} 2660 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M4A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2720 -30 2720 -50 {lab=VDD}
C {devices/lab_pin.sym} 2720 -50 0 0 {name=l133 sig_type=std_logic lab=VDD}
N 2720 30 2720 50 {lab=stage4_xtop}
C {devices/lab_pin.sym} 2720 50 0 0 {name=l134 sig_type=std_logic lab=stage4_xtop}
N 2680 0 2660 0 {lab=stage4_qb}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l135 sig_type=std_logic lab=stage4_qb}
N 2720 0 2740 0 {lab=VDD}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {M4A 0.84/0.15} 2660 60 0 0 0.2 0.2 {}
T {data pfet, low rate, near minimum} 2660 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 160 0 0 {name=M4B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2720 130 2720 110 {lab=stage4_xtop}
C {devices/lab_pin.sym} 2720 110 0 0 {name=l137 sig_type=std_logic lab=stage4_xtop}
N 2720 190 2720 210 {lab=stage4_x}
C {devices/lab_pin.sym} 2720 210 0 0 {name=l138 sig_type=std_logic lab=stage4_x}
N 2680 160 2660 160 {lab=clk4}
C {devices/lab_pin.sym} 2660 160 0 1 {name=l139 sig_type=std_logic lab=clk4}
N 2720 160 2740 160 {lab=VDD}
C {devices/lab_pin.sym} 2740 160 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {M4B 0.84/0.15} 2660 220 0 0 0.2 0.2 {}
T {clock pfet, same as data pfet} 2660 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 320 0 0 {name=M4C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2720 290 2720 270 {lab=stage4_x}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l141 sig_type=std_logic lab=stage4_x}
N 2720 350 2720 370 {lab=VSS}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l142 sig_type=std_logic lab=VSS}
N 2680 320 2660 320 {lab=stage4_qb}
C {devices/lab_pin.sym} 2660 320 0 1 {name=l143 sig_type=std_logic lab=stage4_qb}
N 2720 320 2740 320 {lab=VSS}
C {devices/lab_pin.sym} 2740 320 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {M4C 0.42/0.15} 2660 380 0 0 0.2 0.2 {}
T {only discharges x, half of data pfet} 2660 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 0 0 0 {name=M4D W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2940 -30 2940 -50 {lab=VDD}
C {devices/lab_pin.sym} 2940 -50 0 0 {name=l145 sig_type=std_logic lab=VDD}
N 2940 30 2940 50 {lab=stage4_y}
C {devices/lab_pin.sym} 2940 50 0 0 {name=l146 sig_type=std_logic lab=stage4_y}
N 2900 0 2880 0 {lab=clk4}
C {devices/lab_pin.sym} 2880 0 0 1 {name=l147 sig_type=std_logic lab=clk4}
N 2940 0 2960 0 {lab=VDD}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {M4D 0.84/0.15} 2880 60 0 0 0.2 0.2 {}
T {precharge of y} 2880 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 160 0 0 {name=M4E W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2940 130 2940 110 {lab=stage4_y}
C {devices/lab_pin.sym} 2940 110 0 0 {name=l149 sig_type=std_logic lab=stage4_y}
N 2940 190 2940 210 {lab=stage4_yfoot}
C {devices/lab_pin.sym} 2940 210 0 0 {name=l150 sig_type=std_logic lab=stage4_yfoot}
N 2900 160 2880 160 {lab=stage4_x}
C {devices/lab_pin.sym} 2880 160 0 1 {name=l151 sig_type=std_logic lab=stage4_x}
N 2940 160 2960 160 {lab=VSS}
C {devices/lab_pin.sym} 2960 160 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {M4E 0.55/0.15} 2880 220 0 0 0.2 0.2 {}
T {stacked, wider than data nfet} 2880 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 320 0 0 {name=M4F W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2940 290 2940 270 {lab=stage4_yfoot}
C {devices/lab_pin.sym} 2940 270 0 0 {name=l153 sig_type=std_logic lab=stage4_yfoot}
N 2940 350 2940 370 {lab=VSS}
C {devices/lab_pin.sym} 2940 370 0 0 {name=l154 sig_type=std_logic lab=VSS}
N 2900 320 2880 320 {lab=clk4}
C {devices/lab_pin.sym} 2880 320 0 1 {name=l155 sig_type=std_logic lab=clk4}
N 2940 320 2960 320 {lab=VSS}
C {devices/lab_pin.sym} 2960 320 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {M4F 0.55/0.15} 2880 380 0 0 0.2 0.2 {}
T {clock foot of y} 2880 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 0 0 0 {name=M4G W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3160 -30 3160 -50 {lab=VDD}
C {devices/lab_pin.sym} 3160 -50 0 0 {name=l157 sig_type=std_logic lab=VDD}
N 3160 30 3160 50 {lab=stage4_qb}
C {devices/lab_pin.sym} 3160 50 0 0 {name=l158 sig_type=std_logic lab=stage4_qb}
N 3120 0 3100 0 {lab=stage4_y}
C {devices/lab_pin.sym} 3100 0 0 1 {name=l159 sig_type=std_logic lab=stage4_y}
N 3160 0 3180 0 {lab=VDD}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {M4G 0.84/0.15} 3100 60 0 0 0.2 0.2 {}
T {pulls qb up, also drives D} 3100 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 160 0 0 {name=M4H W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3160 130 3160 110 {lab=stage4_qb}
C {devices/lab_pin.sym} 3160 110 0 0 {name=l161 sig_type=std_logic lab=stage4_qb}
N 3160 190 3160 210 {lab=stage4_qbfoot}
C {devices/lab_pin.sym} 3160 210 0 0 {name=l162 sig_type=std_logic lab=stage4_qbfoot}
N 3120 160 3100 160 {lab=clk4}
C {devices/lab_pin.sym} 3100 160 0 1 {name=l163 sig_type=std_logic lab=clk4}
N 3160 160 3180 160 {lab=VSS}
C {devices/lab_pin.sym} 3180 160 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {M4H 0.55/0.15} 3100 220 0 0 0.2 0.2 {}
T {stacked pair matches y stack} 3100 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 320 0 0 {name=M4I W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3160 290 3160 270 {lab=stage4_qbfoot}
C {devices/lab_pin.sym} 3160 270 0 0 {name=l165 sig_type=std_logic lab=stage4_qbfoot}
N 3160 350 3160 370 {lab=VSS}
C {devices/lab_pin.sym} 3160 370 0 0 {name=l166 sig_type=std_logic lab=VSS}
N 3120 320 3100 320 {lab=stage4_y}
C {devices/lab_pin.sym} 3100 320 0 1 {name=l167 sig_type=std_logic lab=stage4_y}
N 3160 320 3180 320 {lab=VSS}
C {devices/lab_pin.sym} 3180 320 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {M4I 0.55/0.15} 3100 380 0 0 0.2 0.2 {}
T {stacked pair matches y stack} 3100 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 0 0 0 {name=M4J W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3380 -30 3380 -50 {lab=VDD}
C {devices/lab_pin.sym} 3380 -50 0 0 {name=l169 sig_type=std_logic lab=VDD}
N 3380 30 3380 50 {lab=OUT}
C {devices/lab_pin.sym} 3380 50 0 0 {name=l170 sig_type=std_logic lab=OUT}
N 3340 0 3320 0 {lab=stage4_qb}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l171 sig_type=std_logic lab=stage4_qb}
N 3380 0 3400 0 {lab=VDD}
C {devices/lab_pin.sym} 3400 0 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {M4J 0.84/0.15} 3320 60 0 0 0.2 0.2 {}
T {buffer, drives next clock} 3320 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 160 0 0 {name=M4K W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3380 130 3380 110 {lab=OUT}
C {devices/lab_pin.sym} 3380 110 0 0 {name=l173 sig_type=std_logic lab=OUT}
N 3380 190 3380 210 {lab=VSS}
C {devices/lab_pin.sym} 3380 210 0 0 {name=l174 sig_type=std_logic lab=VSS}
N 3340 160 3320 160 {lab=stage4_qb}
C {devices/lab_pin.sym} 3320 160 0 1 {name=l175 sig_type=std_logic lab=stage4_qb}
N 3380 160 3400 160 {lab=VSS}
C {devices/lab_pin.sym} 3400 160 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {M4K 0.42/0.15} 3320 220 0 0 0.2 0.2 {}
T {buffer, p/n 2 for equal edges} 3320 235 0 0 0.18 0.18 {}
C {devices/capa.sym} 820 200 0 0 {name=C1 m=1 value=2f}
N 820 170 820 150 {lab=clk2}
C {devices/lab_pin.sym} 820 150 0 0 {name=l177 sig_type=std_logic lab=clk2}
N 820 230 820 250 {lab=VSS}
C {devices/lab_pin.sym} 820 250 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {wire estimate 2f} 780 260 0 0 0.18 0.18 {}
C {devices/capa.sym} 1720 200 0 0 {name=C2 m=1 value=2f}
N 1720 170 1720 150 {lab=clk3}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l179 sig_type=std_logic lab=clk3}
N 1720 230 1720 250 {lab=VSS}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {wire estimate 2f} 1680 260 0 0 0.18 0.18 {}
C {devices/capa.sym} 2620 200 0 0 {name=C3 m=1 value=2f}
N 2620 170 2620 150 {lab=clk4}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l181 sig_type=std_logic lab=clk4}
N 2620 230 2620 250 {lab=VSS}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {wire estimate 2f} 2580 260 0 0 0.18 0.18 {}
