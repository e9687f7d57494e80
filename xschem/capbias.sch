v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1700 -400 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -1700 -370 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -1700 0 0 0 {name=p_REF lab=REF}
C {devices/opin.sym} 1500 -60 0 0 {name=p_PCAP lab=PCAP}
C {devices/opin.sym} 1500 300 0 0 {name=p_NCAP lab=NCAP}
T {CLOCK PHASES} -1700 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -120 0 0 {name=MI1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -120 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1500 120 0 0 {name=MI1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1480 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1480 150 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {min inverter} -1540 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -220 0 0 {name=MNR1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 -220 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -110 0 0 {name=MNR2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 -110 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1300 120 0 0 {name=MNR3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1200 120 0 0 {name=MNR4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 120 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1280 -250 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1280 150 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1180 150 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1320 -110 0 0 {name=l30 sig_type=std_logic lab=gpb}
C {devices/lab_pin.sym} -1220 120 0 0 {name=l31 sig_type=std_logic lab=gpb}
T {NOR, series pfets 4x} -1340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -180 0 0 {name=MND1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -180 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -900 -180 0 0 {name=MND2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -180 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 60 0 0 {name=MND3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 60 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 170 0 0 {name=MND4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 170 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 -210 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -880 -210 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 200 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -920 -180 0 0 {name=l44 sig_type=std_logic lab=gnb}
C {devices/lab_pin.sym} -1020 170 0 0 {name=l45 sig_type=std_logic lab=gnb}
T {NAND, series nfets 2x} -1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -120 0 0 {name=MI2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -120 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 120 0 0 {name=MI2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 120 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 -150 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 150 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {min inverter} -740 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 0 0 1 {name=l54 sig_type=std_logic lab=gpb}
C {sky130_fd_pr/pfet_01v8.sym} -700 280 0 0 {name=MI3p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 280 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 520 0 0 {name=MI3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 520 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 250 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 550 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {min inverter} -740 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -720 400 0 0 {name=l62 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -680 400 0 1 {name=l63 sig_type=std_logic lab=gnb}
T {SWITCHED CAPACITOR, I = Cs f (VDD - VREF)} -500 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=MSP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {2/0.15, charges Cs within a phase at ss -40 C} -320 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MSN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 100 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {1.5/0.15, settles Cs within a phase at ss -40 C} -320 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 -30 0 0 {name=CS model=cap_mim_m3_1 W=1 L=1 MF=40 spiceprefix=X}
T {40 interpolator units, so Cs tracks their MIM} -240 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -260 0 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 100 0 0 {name=l75 sig_type=std_logic lab=gn}
C {sky130_fd_pr/pfet_01v8.sym} -100 300 0 0 {name=MCF W=10 L=10 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
T {Cf 6 pF, x ripple 20 to 30 mV} -70 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 270 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 330 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 300 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {REFERENCE VDD/3} 40 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -1020 0 0 {name=R1 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -1020 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -920 0 0 {name=R2 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -920 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -820 0 0 {name=R3 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -820 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -720 0 0 {name=R4 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -720 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -620 0 0 {name=R5 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -620 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -520 0 0 {name=R6 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -520 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {six 200 k units} 120 -1020 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -1050 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -490 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {OTA, DIODE LOADS} 300 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -300 0 0 {name=MT3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {copy of the PCAP diode, so the pair splits evenly only at x = VREF} 540 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l102 sig_type=std_logic lab=PCAP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MA W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MB W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {low-threshold pair 8/0.5} 440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNA W=1 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 100 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNB W=1 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 100 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 130 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 130 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {diodes 5 x 1/1, 10 uA at balance} 520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNX W=1 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 300 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {sink 8 units, 16 uA} 880 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 330 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {OUTPUTS AND START-UP} 900 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNO W=1 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {10 units, 20 uA} 940 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MPO W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {PCAP diode, 2.5 uA/um} 1180 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MPN W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {copy into NCAP} 1380 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MNN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {NCAP diode, 5 uA/um} 1380 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 560 0 0 {name=MK1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 560 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {senses NCAP} 1380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 440 0 0 {name=MK2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {weak pull-up} 1180 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MK3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {pulls PCAP down at start} 1180 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 590 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 200 0 1 {name=l149 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 560 0 0 1 {name=l150 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 200 -670 0 1 {name=l151 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1040 500 0 1 {name=l152 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -260 -60 0 1 {name=l153 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -800 -80 0 1 {name=l154 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -1100 40 0 1 {name=l155 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -1400 0 0 1 {name=l156 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l157 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 360 0 0 1 {name=l158 sig_type=std_logic lab=na}
N -1520 -120 -1520 0 {lab=REF}
N -1520 0 -1520 120 {lab=REF}
N -1480 -90 -1480 0 {lab=clkb}
N -1480 0 -1480 90 {lab=clkb}
N -1700 0 -1520 0 {lab=REF}
N -1280 -190 -1280 -140 {lab=nr1}
N -1280 -80 -1280 40 {lab=gn}
N -1280 40 -1280 90 {lab=gn}
N -1280 40 -1180 40 {lab=gn}
N -1180 40 -1180 90 {lab=gn}
N -1480 0 -1400 0 {lab=clkb}
N -1400 -220 -1400 0 {lab=clkb}
N -1400 0 -1400 120 {lab=clkb}
N -1400 -220 -1320 -220 {lab=clkb}
N -1400 120 -1320 120 {lab=clkb}
N -980 -150 -980 -80 {lab=gp}
N -980 -80 -980 30 {lab=gp}
N -880 -150 -880 -80 {lab=gp}
N -880 -80 -980 -80 {lab=gp}
N -980 90 -980 140 {lab=nd1}
N -1400 120 -1400 260 {lab=clkb}
N -1400 260 -1060 260 {lab=clkb}
N -1060 260 -1060 60 {lab=clkb}
N -1060 60 -1020 60 {lab=clkb}
N -1060 -180 -1020 -180 {lab=clkb}
N -1060 -180 -1060 60 {lab=clkb}
N -720 -120 -720 0 {lab=gp}
N -720 0 -720 120 {lab=gp}
N -680 -90 -680 0 {lab=gpb}
N -680 0 -680 90 {lab=gpb}
N -880 -80 -800 -80 {lab=gp}
N -800 -80 -800 0 {lab=gp}
N -800 0 -720 0 {lab=gp}
N -720 280 -720 400 {lab=gn}
N -720 400 -720 520 {lab=gn}
N -680 310 -680 400 {lab=gnb}
N -680 400 -680 490 {lab=gnb}
N -1180 40 -1100 40 {lab=gn}
N -1100 40 -1100 320 {lab=gn}
N -1100 320 -760 320 {lab=gn}
N -760 320 -760 400 {lab=gn}
N -760 400 -720 400 {lab=gn}
N -800 -80 -800 -200 {lab=gp}
N -800 -200 -420 -200 {lab=gp}
N -380 -170 -380 -60 {lab=top}
N -380 -60 -380 70 {lab=top}
N -380 -60 -260 -60 {lab=top}
N -380 130 -380 200 {lab=x}
N -380 200 -140 200 {lab=x}
N -140 200 -100 200 {lab=x}
N -100 200 -140 200 {lab=x}
N -140 200 -140 300 {lab=x}
N -140 300 -120 300 {lab=x}
N 100 -990 100 -950 {lab=vr1}
N 100 -890 100 -850 {lab=vr2}
N 100 -790 100 -750 {lab=vr3}
N 100 -690 100 -670 {lab=vref}
N 100 -670 100 -650 {lab=vref}
N 100 -590 100 -550 {lab=vr5}
N 100 -670 200 -670 {lab=vref}
N 200 -670 200 -220 {lab=vref}
N 480 -270 480 -160 {lab=tail}
N 480 -160 420 -160 {lab=tail}
N 420 -160 420 -130 {lab=tail}
N 480 -160 620 -160 {lab=tail}
N 620 -160 620 -130 {lab=tail}
N -100 200 340 200 {lab=x}
N 340 200 340 -100 {lab=x}
N 340 -100 380 -100 {lab=x}
N 200 -220 560 -220 {lab=vref}
N 560 -220 560 -100 {lab=vref}
N 560 -100 580 -100 {lab=vref}
N 420 -70 420 0 {lab=na}
N 420 0 420 70 {lab=na}
N 420 0 360 0 {lab=na}
N 360 0 360 100 {lab=na}
N 360 100 380 100 {lab=na}
N 620 -70 620 0 {lab=nb}
N 620 0 620 70 {lab=nb}
N 620 0 560 0 {lab=nb}
N 560 0 560 100 {lab=nb}
N 560 100 580 100 {lab=nb}
N 620 0 760 0 {lab=nb}
N 760 0 760 300 {lab=nb}
N 760 300 780 300 {lab=nb}
N 820 270 820 220 {lab=x}
N 820 220 340 220 {lab=x}
N 340 220 340 200 {lab=x}
N 760 0 960 0 {lab=nb}
N 960 0 960 100 {lab=nb}
N 960 100 980 100 {lab=nb}
N 1020 70 1020 -60 {lab=PCAP}
N 1020 -60 1120 -60 {lab=PCAP}
N 1120 -60 1120 -100 {lab=PCAP}
N 1120 -100 1120 -170 {lab=PCAP}
N 1080 -200 1060 -200 {lab=PCAP}
N 1060 -200 1060 -260 {lab=PCAP}
N 1060 -260 1160 -260 {lab=PCAP}
N 1160 -260 1160 -100 {lab=PCAP}
N 1160 -100 1120 -100 {lab=PCAP}
N 1120 -60 1500 -60 {lab=PCAP}
N 1160 -260 1240 -260 {lab=PCAP}
N 1240 -260 1240 -200 {lab=PCAP}
N 1240 -200 1280 -200 {lab=PCAP}
N 1320 -170 1320 240 {lab=NCAP}
N 1320 240 1320 270 {lab=NCAP}
N 1280 300 1260 300 {lab=NCAP}
N 1260 300 1260 240 {lab=NCAP}
N 1260 240 1320 240 {lab=NCAP}
N 1320 240 1420 240 {lab=NCAP}
N 1420 240 1500 240 {lab=NCAP}
N 1500 240 1500 300 {lab=NCAP}
N 1120 470 1120 500 {lab=kick}
N 1120 500 1320 500 {lab=kick}
N 1320 500 1320 530 {lab=kick}
N 1120 500 1040 500 {lab=kick}
N 1040 500 1040 100 {lab=kick}
N 1040 100 1080 100 {lab=kick}
N 1120 70 1120 -60 {lab=PCAP}
N 1280 560 1240 560 {lab=NCAP}
N 1240 560 1240 360 {lab=NCAP}
N 1240 360 1420 360 {lab=NCAP}
N 1420 360 1420 240 {lab=NCAP}
