v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1700 -320 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -1700 320 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -1700 0 0 0 {name=p_REF lab=REF}
T {CLOCK PHASES} -1600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -100 0 0 {name=MI1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {min inverter} -1469 -73 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 100 0 0 {name=MI1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {min inverter} -1469 127 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1260 -200 0 0 {name=MNR1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR, series pfets 4x} -1229 -173 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1260 -100 0 0 {name=MNR2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR, series pfets 4x} -1229 -73 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1260 100 0 0 {name=MNR3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NOR, min nfet} -1229 127 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 100 0 0 {name=MNR4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NOR, min nfet} -969 127 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 -100 0 0 {name=MND1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND, pfet as inverter} -749 -73 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -540 -100 0 0 {name=MND2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND, pfet as inverter} -509 -73 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 60 0 0 {name=MND3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND, series nfets 2x} -749 87 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 160 0 0 {name=MND4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND, series nfets 2x} -749 187 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MI2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {min inverter,} -269 -73 0 0 0.15 0.15 {}
T {non-overlap feedback} -269 -61 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MI2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {min inverter,} -269 127 0 0 0.15 0.15 {}
T {non-overlap feedback} -269 139 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -100 0 0 {name=MI3p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {min inverter,} -29 -73 0 0 0.15 0.15 {}
T {non-overlap feedback} -29 -61 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 100 0 0 {name=MI3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {min inverter,} -29 127 0 0 0.15 0.15 {}
T {non-overlap feedback} -29 139 0 0 0.15 0.15 {}
T {SWITCHED CAPACITOR, I = Cs f (VDD - VREF)} 160 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MSP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2/0.15, charges Cs within} 331 -73 0 0 0.15 0.15 {}
T {a phase at ss -40 C} 331 -61 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MSN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5/0.15, settles Cs within} 331 127 0 0 0.15 0.15 {}
T {a phase at ss -40 C} 331 139 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 30 0 0 {name=CS model=cap_mim_m3_1 W=1 L=1 MF=40 spiceprefix=X}
T {40 interpolator units,} 460 -30 0 0 0.15 0.15 {}
T {so Cs tracks their MIM} 460 -18 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MCF W=10 L=10 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
T {Cf 6 pF, x ripple 20 to 30 mV} 551 287 0 0 0.15 0.15 {}
T {REFERENCE VDD/3} 660 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 -250 0 0 {name=R1 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 -170 0 0 {name=R2 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 -90 0 0 {name=R3 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 -10 0 0 {name=R4 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 70 0 0 {name=R5 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 150 0 0 {name=R6 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {six equal 200 k units, VREF = VDD/3} 775 -308 0 0 0.15 0.15 {}
T {OTA, DIODE LOADS} 1000 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -240 0 0 {name=MT3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of the PCAP diode, so the pair} 1191 -213 0 0 0.15 0.15 {}
T {splits evenly only at x = VREF} 1191 -201 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 0 {name=MA W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {low-threshold pair 8/0.5,} 1131 -73 0 0 0.15 0.15 {}
T {weak inversion at VDD/3} 1131 -61 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -100 0 0 {name=MB W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {low-threshold pair 8/0.5,} 1371 -73 0 0 0.15 0.15 {}
T {weak inversion at VDD/3} 1371 -61 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MNA W=1 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
T {diode 5 x 1/1,} 1131 127 0 0 0.15 0.15 {}
T {10 uA at balance} 1131 139 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 100 0 0 {name=MNB W=1 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
T {diode 5 x 1/1,} 1371 127 0 0 0.15 0.15 {}
T {10 uA at balance} 1371 139 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 0 {name=MNX W=1 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {sink 8 units, 16 uA} 1571 127 0 0 0.15 0.15 {}
T {OUTPUTS AND START-UP} 1760 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 100 0 0 {name=MNO W=1 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
T {10 units, 20 uA} 1851 127 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -200 0 0 {name=MPO W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PCAP diode, 2.5 uA/um} 1851 -173 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -200 0 0 {name=MPN W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy into NCAP} 2091 -173 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MK3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls PCAP down at start} 2011 127 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 100 0 0 {name=MNN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NCAP diode, 5 uA/um} 2251 127 0 0 0.15 0.15 {}
C {devices/opin.sym} 2640 -100 0 0 {name=p_PCAP lab=PCAP}
C {devices/opin.sym} 2640 0 0 0 {name=p_NCAP lab=NCAP}
C {sky130_fd_pr/nfet_01v8.sym} 2460 220 0 0 {name=MK1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {senses NCAP} 2491 247 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 60 0 0 {name=MK2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up} 2491 87 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1100 -100 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -640 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 230 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=l4 sig_type=std_logic lab=PCAP}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 -100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2440 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1380 0 0 0 {name=n1 sig_type=std_logic lab=clkb}
C {devices/lab_wire.sym} -1100 0 0 0 {name=n2 sig_type=std_logic lab=gn}
C {devices/lab_wire.sym} -420 0 0 0 {name=n3 sig_type=std_logic lab=gp}
C {devices/lab_wire.sym} -600 -260 0 0 {name=n4 sig_type=std_logic lab=gpb}
C {devices/lab_wire.sym} 60 0 0 0 {name=n5 sig_type=std_logic lab=gnb}
C {devices/lab_wire.sym} 400 0 0 0 {name=n6 sig_type=std_logic lab=top}
C {devices/lab_wire.sym} 680 200 0 0 {name=n7 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 960 -40 0 0 {name=n8 sig_type=std_logic lab=vref}
C {devices/lab_wire.sym} 1300 -160 0 0 {name=n9 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1090 0 0 0 {name=n10 sig_type=std_logic lab=na}
C {devices/lab_wire.sym} 1440 0 0 0 {name=n11 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 2420 150 0 0 {name=n12 sig_type=std_logic lab=kick}
N -1480 -100 -1480 -130 {lab=VDD}
N -1480 -130 -1480 -320 {lab=VDD}
N -1480 100 -1480 130 {lab=VSS}
N -1480 130 -1480 320 {lab=VSS}
N -1700 0 -1520 0 {lab=REF}
N -1520 0 -1520 -100 {lab=REF}
N -1520 0 -1520 100 {lab=REF}
N -1480 -70 -1480 0 {lab=clkb}
N -1480 0 -1480 70 {lab=clkb}
N -1480 0 -1380 0 {lab=clkb}
N -1380 0 -1380 -200 {lab=clkb}
N -1380 -200 -1280 -200 {lab=clkb}
N -1380 0 -1380 100 {lab=clkb}
N -1380 100 -1280 100 {lab=clkb}
N -1380 100 -1380 250 {lab=clkb}
N -1380 250 -840 250 {lab=clkb}
N -840 250 -840 60 {lab=clkb}
N -840 60 -800 60 {lab=clkb}
N -840 60 -840 -100 {lab=clkb}
N -840 -100 -800 -100 {lab=clkb}
N -1240 -200 -1240 -230 {lab=VDD}
N -1240 -230 -1240 -320 {lab=VDD}
N -1240 100 -1240 130 {lab=VSS}
N -1240 130 -1240 320 {lab=VSS}
N -980 100 -980 130 {lab=VSS}
N -980 130 -980 320 {lab=VSS}
N -1240 -170 -1240 -130 {lab=net1}
N -1240 -100 -1100 -100 {lab=VDD}
N -1240 -70 -1240 0 {lab=gn}
N -1240 0 -1240 70 {lab=gn}
N -1240 0 -1100 0 {lab=gn}
N -1100 0 -980 0 {lab=gn}
N -980 0 -980 70 {lab=gn}
N -980 0 -870 0 {lab=gn}
N -870 0 -870 280 {lab=gn}
N -870 280 -80 280 {lab=gn}
N -760 -100 -760 -130 {lab=VDD}
N -760 -130 -760 -320 {lab=VDD}
N -520 -100 -520 -130 {lab=VDD}
N -520 -130 -520 -320 {lab=VDD}
N -760 160 -760 190 {lab=VSS}
N -760 190 -760 320 {lab=VSS}
N -760 60 -640 60 {lab=VSS}
N -760 90 -760 130 {lab=net2}
N -760 -70 -760 0 {lab=gp}
N -760 0 -760 30 {lab=gp}
N -520 -70 -520 0 {lab=gp}
N -760 0 -520 0 {lab=gp}
N -520 0 -420 0 {lab=gp}
N -420 0 -320 0 {lab=gp}
N -280 -100 -280 -130 {lab=VDD}
N -280 -130 -280 -320 {lab=VDD}
N -280 100 -280 130 {lab=VSS}
N -280 130 -280 320 {lab=VSS}
N -320 -280 -320 -100 {lab=gp}
N -320 -100 -320 0 {lab=gp}
N -320 0 -320 100 {lab=gp}
N -320 -280 240 -280 {lab=gp}
N 240 -280 240 -100 {lab=gp}
N 240 -100 280 -100 {lab=gp}
N -280 -70 -280 0 {lab=gpb}
N -280 0 -280 70 {lab=gpb}
N -280 0 -150 0 {lab=gpb}
N -150 0 -150 -260 {lab=gpb}
N -150 -260 -600 -260 {lab=gpb}
N -600 -260 -1040 -260 {lab=gpb}
N -1040 -260 -1300 -260 {lab=gpb}
N -1300 -260 -1300 -100 {lab=gpb}
N -1300 -100 -1280 -100 {lab=gpb}
N -1040 -260 -1040 100 {lab=gpb}
N -1040 100 -1020 100 {lab=gpb}
N -40 -100 -40 -130 {lab=VDD}
N -40 -130 -40 -320 {lab=VDD}
N -40 100 -40 130 {lab=VSS}
N -40 130 -40 320 {lab=VSS}
N -80 280 -80 100 {lab=gn}
N -80 100 -80 -100 {lab=gn}
N -80 280 200 280 {lab=gn}
N 200 280 200 100 {lab=gn}
N 200 100 280 100 {lab=gn}
N -40 -70 -40 0 {lab=gnb}
N -40 0 -40 70 {lab=gnb}
N -40 0 60 0 {lab=gnb}
N 60 0 80 0 {lab=gnb}
N 80 0 80 220 {lab=gnb}
N 80 220 -580 220 {lab=gnb}
N -580 220 -820 220 {lab=gnb}
N -820 220 -820 160 {lab=gnb}
N -820 160 -800 160 {lab=gnb}
N -580 220 -580 -100 {lab=gnb}
N -580 -100 -560 -100 {lab=gnb}
N 320 -100 320 -130 {lab=VDD}
N 320 -130 320 -320 {lab=VDD}
N 320 -70 320 0 {lab=top}
N 320 0 320 70 {lab=top}
N 320 0 400 0 {lab=top}
N 400 0 440 0 {lab=top}
N 440 60 440 100 {lab=VSS}
N 440 100 440 320 {lab=VSS}
N 320 100 440 100 {lab=VSS}
N 320 130 320 200 {lab=x}
N 320 200 500 200 {lab=x}
N 500 200 500 260 {lab=x}
N 540 230 540 260 {lab=VDD}
N 540 260 540 290 {lab=VDD}
N 540 230 600 230 {lab=VDD}
N 740 -250 720 -250 {lab=VSS}
N 720 -250 720 -170 {lab=VSS}
N 760 -220 760 -200 {lab=net3}
N 740 -170 720 -170 {lab=VSS}
N 720 -170 720 -90 {lab=VSS}
N 760 -140 760 -120 {lab=net4}
N 740 -90 720 -90 {lab=VSS}
N 720 -90 720 -10 {lab=VSS}
N 760 -60 760 -40 {lab=net5}
N 740 -10 720 -10 {lab=VSS}
N 720 -10 720 70 {lab=VSS}
N 740 70 720 70 {lab=VSS}
N 720 70 720 150 {lab=VSS}
N 760 100 760 120 {lab=net6}
N 740 150 720 150 {lab=VSS}
N 760 -280 760 -320 {lab=VDD}
N 720 150 720 320 {lab=VSS}
N 760 180 760 320 {lab=VSS}
N 760 20 760 30 {lab=vref}
N 760 30 760 40 {lab=vref}
N 760 30 900 30 {lab=vref}
N 900 30 900 -40 {lab=vref}
N 900 -40 960 -40 {lab=vref}
N 960 -40 1260 -40 {lab=vref}
N 1260 -40 1260 -100 {lab=vref}
N 1260 -100 1320 -100 {lab=vref}
N 1180 -240 1180 -270 {lab=VDD}
N 1180 -270 1180 -320 {lab=VDD}
N 1140 -240 1100 -240 {lab=PCAP}
N 1180 -210 1180 -160 {lab=tail}
N 1120 -130 1120 -160 {lab=tail}
N 1120 -160 1180 -160 {lab=tail}
N 1180 -160 1300 -160 {lab=tail}
N 1300 -160 1360 -160 {lab=tail}
N 1360 -160 1360 -130 {lab=tail}
N 1120 -100 1200 -100 {lab=VDD}
N 1360 -100 1440 -100 {lab=VDD}
N 500 200 680 200 {lab=x}
N 680 200 1000 200 {lab=x}
N 1000 200 1000 -100 {lab=x}
N 1000 -100 1080 -100 {lab=x}
N 1120 100 1120 130 {lab=VSS}
N 1120 130 1120 320 {lab=VSS}
N 1360 100 1360 130 {lab=VSS}
N 1360 130 1360 320 {lab=VSS}
N 1120 -70 1120 0 {lab=na}
N 1120 0 1120 70 {lab=na}
N 1120 0 1090 0 {lab=na}
N 1090 0 1060 0 {lab=na}
N 1060 0 1060 100 {lab=na}
N 1060 100 1080 100 {lab=na}
N 1360 -70 1360 0 {lab=nb}
N 1360 0 1360 70 {lab=nb}
N 1360 0 1300 0 {lab=nb}
N 1300 0 1300 100 {lab=nb}
N 1300 100 1320 100 {lab=nb}
N 1560 100 1560 130 {lab=VSS}
N 1560 130 1560 320 {lab=VSS}
N 1360 0 1440 0 {lab=nb}
N 1440 0 1480 0 {lab=nb}
N 1480 0 1480 100 {lab=nb}
N 1480 100 1520 100 {lab=nb}
N 1000 200 1680 200 {lab=x}
N 1680 200 1680 40 {lab=x}
N 1680 40 1560 40 {lab=x}
N 1560 40 1560 70 {lab=x}
N 1840 100 1840 130 {lab=VSS}
N 1840 130 1840 320 {lab=VSS}
N 1480 0 1760 0 {lab=nb}
N 1760 0 1760 100 {lab=nb}
N 1760 100 1800 100 {lab=nb}
N 1840 -200 1840 -230 {lab=VDD}
N 1840 -230 1840 -320 {lab=VDD}
N 2080 -200 2080 -230 {lab=VDD}
N 2080 -230 2080 -320 {lab=VDD}
N 1840 -170 1840 -100 {lab=PCAP}
N 1840 -100 1840 70 {lab=PCAP}
N 1800 -200 1780 -200 {lab=PCAP}
N 1780 -200 1780 -100 {lab=PCAP}
N 1780 -100 1840 -100 {lab=PCAP}
N 1840 -100 2000 -100 {lab=PCAP}
N 2000 -100 2020 -100 {lab=PCAP}
N 2020 -100 2020 -200 {lab=PCAP}
N 2020 -200 2040 -200 {lab=PCAP}
N 2000 100 2000 130 {lab=VSS}
N 2000 130 2000 320 {lab=VSS}
N 2000 -100 2000 70 {lab=PCAP}
N 2240 100 2240 130 {lab=VSS}
N 2240 130 2240 320 {lab=VSS}
N 2080 -170 2080 0 {lab=NCAP}
N 2080 0 2180 0 {lab=NCAP}
N 2180 0 2240 0 {lab=NCAP}
N 2240 0 2240 70 {lab=NCAP}
N 2180 0 2180 100 {lab=NCAP}
N 2180 100 2200 100 {lab=NCAP}
N 2240 0 2380 0 {lab=NCAP}
N 2380 0 2640 0 {lab=NCAP}
N 2020 -100 2640 -100 {lab=PCAP}
N 2480 220 2480 250 {lab=VSS}
N 2480 250 2480 320 {lab=VSS}
N 2480 60 2480 30 {lab=VDD}
N 2480 30 2480 -320 {lab=VDD}
N 2480 90 2480 150 {lab=kick}
N 2480 150 2480 190 {lab=kick}
N 2480 150 2420 150 {lab=kick}
N 2420 150 1930 150 {lab=kick}
N 1930 150 1930 100 {lab=kick}
N 1930 100 1960 100 {lab=kick}
N 2380 0 2380 220 {lab=NCAP}
N 2380 220 2440 220 {lab=NCAP}
N -1700 -320 -1480 -320 {lab=VDD}
N -1480 -320 -1240 -320 {lab=VDD}
N -1240 -320 -760 -320 {lab=VDD}
N -760 -320 -520 -320 {lab=VDD}
N -520 -320 -280 -320 {lab=VDD}
N -280 -320 -40 -320 {lab=VDD}
N -40 -320 320 -320 {lab=VDD}
N 320 -320 760 -320 {lab=VDD}
N 760 -320 1180 -320 {lab=VDD}
N 1180 -320 1840 -320 {lab=VDD}
N 1840 -320 2080 -320 {lab=VDD}
N 2080 -320 2480 -320 {lab=VDD}
N -1700 320 -1480 320 {lab=VSS}
N -1480 320 -1240 320 {lab=VSS}
N -1240 320 -980 320 {lab=VSS}
N -980 320 -760 320 {lab=VSS}
N -760 320 -280 320 {lab=VSS}
N -280 320 -40 320 {lab=VSS}
N -40 320 440 320 {lab=VSS}
N 440 320 720 320 {lab=VSS}
N 720 320 760 320 {lab=VSS}
N 760 320 1120 320 {lab=VSS}
N 1120 320 1360 320 {lab=VSS}
N 1360 320 1560 320 {lab=VSS}
N 1560 320 1840 320 {lab=VSS}
N 1840 320 2000 320 {lab=VSS}
N 2000 320 2240 320 {lab=VSS}
N 2240 320 2480 320 {lab=VSS}
