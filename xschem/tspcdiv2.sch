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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=stage1_xtop}
C {devices/lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=stage1_xtop}
N -20 0 -40 0 {lab=stage1_qb}
C {devices/lab_pin.sym} -40 0 0 1 {name=l3 sig_type=std_logic lab=stage1_qb}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {M1A 0.84/0.15} -40 60 0 0 0.2 0.2 {}
T {data pfet, 125 MHz clock, minimum rate} -40 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M1B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 130 20 110 {lab=stage1_xtop}
C {devices/lab_pin.sym} 20 110 0 0 {name=l5 sig_type=std_logic lab=stage1_xtop}
N 20 190 20 210 {lab=stage1_x}
C {devices/lab_pin.sym} 20 210 0 0 {name=l6 sig_type=std_logic lab=stage1_x}
N -20 160 -40 160 {lab=CLK}
C {devices/lab_pin.sym} -40 160 0 1 {name=l7 sig_type=std_logic lab=CLK}
N 20 160 40 160 {lab=VDD}
C {devices/lab_pin.sym} 40 160 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {M1B 0.84/0.15} -40 220 0 0 0.2 0.2 {}
T {clock pfet, same as data pfet} -40 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M1C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 290 20 270 {lab=stage1_x}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=stage1_x}
N 20 350 20 370 {lab=VSS}
C {devices/lab_pin.sym} 20 370 0 0 {name=l10 sig_type=std_logic lab=VSS}
N -20 320 -40 320 {lab=stage1_qb}
C {devices/lab_pin.sym} -40 320 0 1 {name=l11 sig_type=std_logic lab=stage1_qb}
N 20 320 40 320 {lab=VSS}
C {devices/lab_pin.sym} 40 320 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {M1C 0.42/0.15} -40 380 0 0 0.2 0.2 {}
T {only discharges x, half of data pfet} -40 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=M1D W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 240 -30 240 -50 {lab=VDD}
C {devices/lab_pin.sym} 240 -50 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 240 30 240 50 {lab=stage1_y}
C {devices/lab_pin.sym} 240 50 0 0 {name=l14 sig_type=std_logic lab=stage1_y}
N 200 0 180 0 {lab=CLK}
C {devices/lab_pin.sym} 180 0 0 1 {name=l15 sig_type=std_logic lab=CLK}
N 240 0 260 0 {lab=VDD}
C {devices/lab_pin.sym} 260 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {M1D 0.84/0.15} 180 60 0 0 0.2 0.2 {}
T {precharge of y} 180 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 160 0 0 {name=M1E W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 240 130 240 110 {lab=stage1_y}
C {devices/lab_pin.sym} 240 110 0 0 {name=l17 sig_type=std_logic lab=stage1_y}
N 240 190 240 210 {lab=stage1_yfoot}
C {devices/lab_pin.sym} 240 210 0 0 {name=l18 sig_type=std_logic lab=stage1_yfoot}
N 200 160 180 160 {lab=stage1_x}
C {devices/lab_pin.sym} 180 160 0 1 {name=l19 sig_type=std_logic lab=stage1_x}
N 240 160 260 160 {lab=VSS}
C {devices/lab_pin.sym} 260 160 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M1E 0.55/0.15} 180 220 0 0 0.2 0.2 {}
T {stacked, wider than data nfet} 180 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 320 0 0 {name=M1F W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 240 290 240 270 {lab=stage1_yfoot}
C {devices/lab_pin.sym} 240 270 0 0 {name=l21 sig_type=std_logic lab=stage1_yfoot}
N 240 350 240 370 {lab=VSS}
C {devices/lab_pin.sym} 240 370 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 200 320 180 320 {lab=CLK}
C {devices/lab_pin.sym} 180 320 0 1 {name=l23 sig_type=std_logic lab=CLK}
N 240 320 260 320 {lab=VSS}
C {devices/lab_pin.sym} 260 320 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {M1F 0.55/0.15} 180 380 0 0 0.2 0.2 {}
T {clock foot of y} 180 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M1G W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 460 -30 460 -50 {lab=VDD}
C {devices/lab_pin.sym} 460 -50 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 460 30 460 50 {lab=stage1_qb}
C {devices/lab_pin.sym} 460 50 0 0 {name=l26 sig_type=std_logic lab=stage1_qb}
N 420 0 400 0 {lab=stage1_y}
C {devices/lab_pin.sym} 400 0 0 1 {name=l27 sig_type=std_logic lab=stage1_y}
N 460 0 480 0 {lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {M1G 0.84/0.15} 400 60 0 0 0.2 0.2 {}
T {pulls qb up, also drives D} 400 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=M1H W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 130 460 110 {lab=stage1_qb}
C {devices/lab_pin.sym} 460 110 0 0 {name=l29 sig_type=std_logic lab=stage1_qb}
N 460 190 460 210 {lab=stage1_qbfoot}
C {devices/lab_pin.sym} 460 210 0 0 {name=l30 sig_type=std_logic lab=stage1_qbfoot}
N 420 160 400 160 {lab=CLK}
C {devices/lab_pin.sym} 400 160 0 1 {name=l31 sig_type=std_logic lab=CLK}
N 460 160 480 160 {lab=VSS}
C {devices/lab_pin.sym} 480 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {M1H 0.55/0.15} 400 220 0 0 0.2 0.2 {}
T {stacked pair matches y stack} 400 235 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 320 0 0 {name=M1I W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 290 460 270 {lab=stage1_qbfoot}
C {devices/lab_pin.sym} 460 270 0 0 {name=l33 sig_type=std_logic lab=stage1_qbfoot}
N 460 350 460 370 {lab=VSS}
C {devices/lab_pin.sym} 460 370 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 420 320 400 320 {lab=stage1_y}
C {devices/lab_pin.sym} 400 320 0 1 {name=l35 sig_type=std_logic lab=stage1_y}
N 460 320 480 320 {lab=VSS}
C {devices/lab_pin.sym} 480 320 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {M1I 0.55/0.15} 400 380 0 0 0.2 0.2 {}
T {stacked pair matches y stack} 400 395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M1J W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 680 -30 680 -50 {lab=VDD}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 680 30 680 50 {lab=OUT}
C {devices/lab_pin.sym} 680 50 0 0 {name=l38 sig_type=std_logic lab=OUT}
N 640 0 620 0 {lab=stage1_qb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l39 sig_type=std_logic lab=stage1_qb}
N 680 0 700 0 {lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {M1J 0.84/0.15} 620 60 0 0 0.2 0.2 {}
T {buffer, drives next clock} 620 75 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=M1K W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 680 130 680 110 {lab=OUT}
C {devices/lab_pin.sym} 680 110 0 0 {name=l41 sig_type=std_logic lab=OUT}
N 680 190 680 210 {lab=VSS}
C {devices/lab_pin.sym} 680 210 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 640 160 620 160 {lab=stage1_qb}
C {devices/lab_pin.sym} 620 160 0 1 {name=l43 sig_type=std_logic lab=stage1_qb}
N 680 160 700 160 {lab=VSS}
C {devices/lab_pin.sym} 700 160 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {M1K 0.42/0.15} 620 220 0 0 0.2 0.2 {}
T {buffer, p/n 2 for equal edges} 620 235 0 0 0.18 0.18 {}
