v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 40 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 200 250 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -100 470 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} 1900 -40 0 0 {name=p6 lab=OUT}
T {STROBE BUFFER} -60 330 0 0 0.3 0.3 {}
T {INPUTS AND KICKBACK CANCELLERS} 200 -30 0 0 0.3 0.3 {}
T {STRONGARM LATCH} 560 -420 0 0 0.3 0.3 {}
T {ISOLATION} 1020 -420 0 0 0.3 0.3 {}
T {SR LATCH} 1280 -420 0 0 0.3 0.3 {}
T {OUTPUT} 1620 -420 0 0 0.3 0.3 {}
T {The native pair keeps 0.2 to 0.35 V of gate-source voltage at any input from 0.45 to 1.1 V, and the long tail device limits its current, so the pair works in moderate inversion.} 560 640 0 0 0.18 0.18 {}
T {MKP and MKN are channel capacitors whose source and drain follow the strobe. They take back the charge that the pair pulls through its gates when the tail turns on.} 560 665 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 420 0 0 {name=MB1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MB1 1.0/0.15} -50 455 0 0 0.16 0.16 {}
T {light load on logic} -50 468 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 520 0 0 {name=MB2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MB2 0.5/0.15} -50 555 0 0 0.16 0.16 {}
T {light load on logic} -50 568 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 420 0 0 {name=MB3 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MB3 4.0/0.15} 110 455 0 0 0.16 0.16 {}
T {tail, resets, cancellers} 110 468 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 520 0 0 {name=MB4 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MB4 2.0/0.15} 110 555 0 0 0.16 0.16 {}
T {tail, resets, cancellers} 110 568 0 0 0.14 0.14 {}
C {devices/capa.sym} 260 500 0 0 {name=CW3 m=1 value=3f}
T {wire estimate} 275 495 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 130 0 0 {name=MKP W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MKP 8/1} 310 165 0 0 0.16 0.16 {}
T {cancels pair kickback} 310 178 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 340 0 0 {name=MKN W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MKN 8/1} 310 375 0 0 0.16 0.16 {}
T {cancels pair kickback} 310 388 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -220 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M7 1.0/0.15} 390 -185 0 0 0.16 0.16 {}
T {reset, small load} 390 -172 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -220 0 1 {name=M5 W=3.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M5 3.0/0.5} 610 -185 0 0 0.16 0.16 {}
T {L 0.5 for offset} 610 -172 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -220 0 0 {name=M6 W=3.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M6 3.0/0.5} 710 -185 0 0 0.16 0.16 {}
T {L 0.5 for offset} 710 -172 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -220 0 1 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M8 1.0/0.15} 930 -185 0 0 0.16 0.16 {}
T {reset, small load} 930 -172 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 1 {name=M3 W=3.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M3 3.0/0.5} 610 -65 0 0 0.16 0.16 {}
T {L 0.5 for offset} 610 -52 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=M4 W=3.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M4 3.0/0.5} 710 -65 0 0 0.16 0.16 {}
T {L 0.5 for offset} 710 -52 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 580 40 0 0 {name=M1 W=12 L=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
T {M1 12/2 nvt} 510 75 0 0 0.16 0.16 {}
T {24 um2 for offset} 510 88 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 820 40 0 1 {name=M2 W=12 L=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
T {M2 12/2 nvt} 810 75 0 0 0.16 0.16 {}
T {24 um2 for offset} 810 88 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 170 0 0 {name=M0 W=1.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M0 1.0/1.0} 610 205 0 0 0.16 0.16 {}
T {long, limits pair current} 610 218 0 0 0.14 0.14 {}
C {devices/capa.sym} 860 -240 0 0 {name=CW2 m=1 value=2f}
T {wire estimate} 875 -245 0 0 0.14 0.14 {}
C {devices/capa.sym} 980 -130 0 0 {name=CW1 m=1 value=2f}
T {wire estimate} 995 -135 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -220 0 0 {name=M13 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M13 1.0/0.15} 990 -185 0 0 0.16 0.16 {}
T {small load on outp} 990 -172 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -100 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M14 0.5/0.15} 990 -65 0 0 0.16 0.16 {}
T {small load on outp} 990 -52 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 200 0 0 {name=M11 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M11 1.0/0.15} 990 235 0 0 0.16 0.16 {}
T {small load on outn} 990 248 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 320 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M12 0.5/0.15} 990 355 0 0 0.16 0.16 {}
T {small load on outn} 990 368 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -220 0 0 {name=M15 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M15 2.0/0.15} 1230 -185 0 0 0.16 0.16 {}
T {NOR stack, 2x} 1230 -172 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -130 0 1 {name=M16 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M16 2.0/0.15} 1330 -95 0 0 0.16 0.16 {}
T {NOR stack, 2x} 1330 -82 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -10 0 0 {name=M17 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M17 1.0/0.15} 1230 25 0 0 0.16 0.16 {}
T {flips on reset} 1230 38 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -10 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M18 0.5/0.15} 1330 25 0 0 0.16 0.16 {}
T {feedback, weaker} 1330 38 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 170 0 0 {name=M19 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M19 2.0/0.15} 1230 205 0 0 0.16 0.16 {}
T {NOR stack, 2x} 1230 218 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 260 0 1 {name=M20 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M20 2.0/0.15} 1330 295 0 0 0.16 0.16 {}
T {NOR stack, 2x} 1330 308 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=M21 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M21 1.0/0.15} 1230 385 0 0 0.16 0.16 {}
T {flips on set} 1230 398 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M22 0.5/0.15} 1330 385 0 0 0.16 0.16 {}
T {feedback, weaker} 1330 398 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -100 0 0 {name=M23 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M23 1.0/0.15} 1570 -65 0 0 0.16 0.16 {}
T {matched by M25} 1570 -52 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 20 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M24 0.5/0.15} 1570 55 0 0 0.16 0.16 {}
T {matched by M26} 1570 68 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 230 0 0 {name=M25 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M25 1.0/0.15} 1570 265 0 0 0.16 0.16 {}
T {dummy, equal load} 1570 278 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 350 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M26 0.5/0.15} 1570 385 0 0 0.16 0.16 {}
T {dummy, equal load} 1570 398 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -100 0 0 {name=M27 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M27 2.0/0.15} 1710 -65 0 0 0.16 0.16 {}
T {drives a logic input} 1710 -52 0 0 0.14 0.14 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 20 0 0 {name=M28 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M28 1.0/0.15} 1710 55 0 0 0.16 0.16 {}
T {drives a logic input} 1710 68 0 0 0.14 0.14 {}
N 480 -300 600 -300 {}
N 600 -300 800 -300 {}
N 800 -300 920 -300 {}
N 920 -300 1080 -300 {}
N 1080 -300 1320 -300 {}
N 1320 -300 1660 -300 {}
N 1660 -300 1800 -300 {}
N 480 600 700 600 {}
N 700 600 1080 600 {}
N 1080 600 1320 600 {}
N 1320 600 1420 600 {}
N 1420 600 1660 600 {}
N 40 420 70 420 {}
N 40 520 70 520 {}
N 200 420 230 420 {}
N 200 520 230 520 {}
N -100 470 0 470 {}
N 0 420 0 470 {}
N 0 470 0 520 {}
N 40 450 40 470 {}
N 40 470 40 490 {}
N 40 470 100 470 {}
N 100 470 160 470 {}
N 160 420 160 470 {}
N 160 470 160 520 {}
N 200 450 200 470 {}
N 200 470 200 490 {}
N 200 470 260 470 {}
N 40 390 40 370 {}
N 200 390 200 370 {}
N 40 550 40 580 {}
N 200 550 200 580 {}
N 400 130 430 130 {}
N 400 340 430 340 {}
N 200 40 360 40 {}
N 360 40 560 40 {}
N 360 130 360 40 {}
N 200 250 360 250 {}
N 360 250 880 250 {}
N 880 250 880 40 {}
N 880 40 840 40 {}
N 360 340 360 250 {}
N 400 100 440 100 {}
N 440 100 440 130 {}
N 440 130 440 160 {}
N 440 160 400 160 {}
N 440 130 470 130 {}
N 400 310 440 310 {}
N 440 310 440 340 {}
N 440 340 440 370 {}
N 440 370 400 370 {}
N 440 340 470 340 {}
N 480 -220 510 -220 {}
N 600 -220 570 -220 {}
N 800 -220 830 -220 {}
N 920 -220 890 -220 {}
N 600 -100 570 -100 {}
N 800 -100 830 -100 {}
N 600 40 630 40 {}
N 800 40 770 40 {}
N 700 170 730 170 {}
N 480 -250 480 -300 {}
N 600 -250 600 -300 {}
N 800 -250 800 -300 {}
N 920 -250 920 -300 {}
N 440 -220 420 -220 {}
N 960 -220 980 -220 {}
N 480 -190 480 -160 {}
N 480 -160 540 -160 {}
N 540 -160 600 -160 {}
N 920 -190 920 -160 {}
N 920 -160 860 -160 {}
N 860 -160 800 -160 {}
N 600 -190 600 -180 {}
N 600 -180 600 -160 {}
N 600 -160 600 -130 {}
N 800 -190 800 -160 {}
N 800 -160 800 -140 {}
N 800 -140 800 -130 {}
N 640 -220 640 -140 {}
N 640 -140 640 -100 {}
N 760 -220 760 -180 {}
N 760 -180 760 -100 {}
N 640 -140 800 -140 {}
N 760 -180 600 -180 {}
N 600 -70 600 -30 {}
N 600 -30 600 10 {}
N 800 -70 800 -30 {}
N 800 -30 800 10 {}
N 600 70 600 100 {}
N 600 100 650 100 {}
N 650 100 700 100 {}
N 700 100 800 100 {}
N 800 100 800 70 {}
N 700 100 700 140 {}
N 660 170 640 170 {}
N 700 200 700 600 {}
N 760 -220 760 -270 {}
N 760 -270 1000 -270 {}
N 1000 -270 1000 260 {}
N 1000 260 1040 260 {}
N 1080 -220 1110 -220 {}
N 1080 -100 1110 -100 {}
N 1080 200 1110 200 {}
N 1080 320 1110 320 {}
N 920 -160 1040 -160 {}
N 1040 -220 1040 -160 {}
N 1040 -160 1040 -100 {}
N 1080 -190 1080 -160 {}
N 1080 -160 1080 -130 {}
N 1040 200 1040 260 {}
N 1040 260 1040 320 {}
N 1080 230 1080 260 {}
N 1080 260 1080 290 {}
N 1080 -250 1080 -300 {}
N 1080 -70 1080 -40 {}
N 1080 170 1080 150 {}
N 1080 350 1080 600 {}
N 1080 -160 1140 -160 {}
N 1140 -160 1200 -160 {}
N 1080 260 1140 260 {}
N 1140 260 1200 260 {}
N 1320 -220 1350 -220 {}
N 1320 -130 1290 -130 {}
N 1320 -10 1350 -10 {}
N 1420 -10 1450 -10 {}
N 1320 170 1350 170 {}
N 1320 260 1290 260 {}
N 1320 350 1350 350 {}
N 1420 350 1450 350 {}
N 1320 -250 1320 -300 {}
N 1320 -190 1320 -175 {}
N 1320 -175 1320 -160 {}
N 1320 -100 1320 -70 {}
N 1320 -70 1320 -40 {}
N 1320 -70 1420 -70 {}
N 1420 -70 1420 -40 {}
N 1320 20 1320 50 {}
N 1420 20 1420 50 {}
N 1280 -220 1260 -220 {}
N 1260 -220 1260 -160 {}
N 1260 -160 1260 -10 {}
N 1260 -10 1280 -10 {}
N 1200 -160 1260 -160 {}
N 1320 140 1320 120 {}
N 1320 200 1320 215 {}
N 1320 215 1320 230 {}
N 1320 290 1320 305 {}
N 1320 305 1320 320 {}
N 1320 305 1420 305 {}
N 1420 305 1420 320 {}
N 1320 380 1320 600 {}
N 1420 380 1420 600 {}
N 1280 170 1260 170 {}
N 1260 170 1260 260 {}
N 1260 260 1260 350 {}
N 1260 350 1280 350 {}
N 1200 260 1260 260 {}
N 1420 -70 1460 -70 {}
N 1460 -70 1500 -70 {}
N 1500 -70 1500 -40 {}
N 1500 -40 1500 450 {}
N 1500 450 1360 450 {}
N 1360 450 1360 350 {}
N 1360 350 1360 260 {}
N 1360 350 1380 350 {}
N 1420 305 1460 305 {}
N 1460 305 1540 305 {}
N 1540 305 1540 -160 {}
N 1540 -160 1360 -160 {}
N 1360 -160 1360 -10 {}
N 1360 -10 1380 -10 {}
N 1660 -100 1690 -100 {}
N 1660 20 1690 20 {}
N 1660 230 1690 230 {}
N 1660 350 1690 350 {}
N 1800 -100 1830 -100 {}
N 1800 20 1830 20 {}
N 1620 -100 1620 -40 {}
N 1620 -40 1620 20 {}
N 1660 -70 1660 -40 {}
N 1660 -40 1660 -10 {}
N 1620 230 1620 305 {}
N 1620 305 1620 350 {}
N 1660 260 1660 290 {}
N 1660 290 1660 320 {}
N 1760 -100 1760 -40 {}
N 1760 -40 1760 20 {}
N 1800 -70 1800 -40 {}
N 1800 -40 1800 -10 {}
N 1660 -130 1660 -300 {}
N 1800 -130 1800 -300 {}
N 1660 50 1660 80 {}
N 1800 50 1800 80 {}
N 1660 200 1660 180 {}
N 1660 380 1660 600 {}
N 1500 -40 1620 -40 {}
N 1660 -40 1710 -40 {}
N 1710 -40 1760 -40 {}
N 1800 -40 1900 -40 {}
N 1540 305 1620 305 {}
N 1660 290 1700 290 {}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 600 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 70 420 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 70 520 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 230 420 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 230 520 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 470 0 0 {name=l7 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 40 370 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 370 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 580 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 580 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 530 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 130 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 340 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 130 0 0 {name=l15 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 470 340 0 0 {name=l16 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 510 -220 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -220 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 830 -220 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 890 -220 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -100 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 -100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 40 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 40 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 170 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l26 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l27 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 640 170 0 1 {name=l28 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 860 -210 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 -220 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1110 -100 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 200 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1110 320 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1350 -220 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1290 -130 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1350 -10 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1450 -10 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1350 170 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1290 260 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1350 350 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1450 350 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1690 -100 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1690 20 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1690 230 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1690 350 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 -100 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1830 20 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 80 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 80 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 180 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l57 sig_type=std_logic lab=spare}
C {devices/lab_wire.sym} 100 470 0 0 {name=w1 sig_type=std_logic lab=clk_b}
C {devices/lab_wire.sym} 540 -160 0 0 {name=w2 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 860 -160 0 0 {name=w3 sig_type=std_logic lab=outp}
C {devices/lab_wire.sym} 600 -30 0 0 {name=w4 sig_type=std_logic lab=left}
C {devices/lab_wire.sym} 800 -30 0 0 {name=w5 sig_type=std_logic lab=right}
C {devices/lab_wire.sym} 650 100 0 0 {name=w6 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1140 -160 0 0 {name=w7 sig_type=std_logic lab=reset}
C {devices/lab_wire.sym} 1140 260 0 0 {name=w8 sig_type=std_logic lab=set}
C {devices/lab_wire.sym} 1460 -70 0 0 {name=w9 sig_type=std_logic lab=hold}
C {devices/lab_wire.sym} 1460 305 0 0 {name=w10 sig_type=std_logic lab=hold_b}
C {devices/lab_wire.sym} 1710 -40 0 0 {name=w11 sig_type=std_logic lab=out_b}
C {devices/lab_wire.sym} 1320 -175 0 0 {name=w12 sig_type=std_logic lab=hold_top}
C {devices/lab_wire.sym} 1320 215 0 0 {name=w13 sig_type=std_logic lab=hold_b_top}
