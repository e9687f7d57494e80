v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIVIDER} -60 -160 0 0 0.3 0.3 {}
T {I PATH} 440 -720 0 0 0.3 0.3 {}
T {Q PATH, MIRROR OF I} 440 680 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -20 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} -400 0 0 0 {name=p4 lab=CKN}
N -400 -20 -100 -20 {lab=CKP}
N -400 0 -100 0 {lab=CKN}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p5 lab=NBIAS}
C {devices/ipin.sym} -400 -310 0 0 {name=p6 lab=VCK}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=NFLAT}
C {devices/ipin.sym} -400 -250 0 0 {name=p8 lab=PFLAT}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=QS4}
C {devices/ipin.sym} -400 -190 0 0 {name=p10 lab=QS3}
C {devices/ipin.sym} -400 -160 0 0 {name=p11 lab=QS2}
C {devices/ipin.sym} -400 -130 0 0 {name=p12 lab=QS1}
C {devices/ipin.sym} -400 -100 0 0 {name=p13 lab=QS0}
C {devices/ipin.sym} -400 -70 0 0 {name=p14 lab=QLOAD}
C {devices/opin.sym} 1300 -600 0 0 {name=p15 lab=CLK_I}
C {devices/opin.sym} 1300 600 0 0 {name=p16 lab=CLK_Q}
C {devices/opin.sym} 800 -300 0 0 {name=p17 lab=CLK2G_FB}
C {cmldiv2.sym} 0 0 0 0 {name=xdiv}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -100 20 0 0 {name=l3 lab=NBIAS}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 lab=VCK}
C {cml2cmos.sym} 500 -500 0 0 {name=xci}
T {I path} 440 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -550 0 0 {name=l_xci_vdd lab=VDD}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l_xci_vss lab=VSS}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l_xci_nbias lab=NBIAS}
C {cml2cmos.sym} 500 -250 0 0 {name=xcf}
T {feedback path} 440 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l_xcf_vdd lab=VDD}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l_xcf_vss lab=VSS}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l_xcf_nbias lab=NBIAS}
C {cml2cmos.sym} 500 250 2 1 {name=xcd}
T {Q dummy, balances the divider's load} 440 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 300 0 0 {name=l_xcd_vdd lab=VDD}
C {devices/lab_pin.sym} 400 280 0 0 {name=l_xcd_vss lab=VSS}
C {devices/lab_pin.sym} 400 220 0 0 {name=l_xcd_nbias lab=NBIAS}
C {cml2cmos.sym} 500 500 2 1 {name=xcq}
T {Q path} 440 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 550 0 0 {name=l_xcq_vdd lab=VDD}
C {devices/lab_pin.sym} 400 530 0 0 {name=l_xcq_vss lab=VSS}
C {devices/lab_pin.sym} 400 470 0 0 {name=l_xcq_nbias lab=NBIAS}
N 100 -60 150 -60 {lab=DIV_IP}
N 150 -60 200 -60 {lab=DIV_IP}
N 200 -60 200 -260 {lab=DIV_IP}
N 200 -260 200 -510 {lab=DIV_IP}
N 200 -260 400 -260 {lab=DIV_IP}
N 200 -510 400 -510 {lab=DIV_IP}
N 100 -40 150 -40 {lab=DIV_IN}
N 150 -40 240 -40 {lab=DIV_IN}
N 240 -40 240 -240 {lab=DIV_IN}
N 240 -240 240 -490 {lab=DIV_IN}
N 240 -240 400 -240 {lab=DIV_IN}
N 240 -490 400 -490 {lab=DIV_IN}
N 100 -20 150 -20 {lab=DIV_QP}
N 150 -20 200 -20 {lab=DIV_QP}
N 200 -20 200 260 {lab=DIV_QP}
N 200 260 200 510 {lab=DIV_QP}
N 200 260 400 260 {lab=DIV_QP}
N 200 510 400 510 {lab=DIV_QP}
N 100 0 150 0 {lab=DIV_QN}
N 150 0 240 0 {lab=DIV_QN}
N 240 0 240 240 {lab=DIV_QN}
N 240 240 240 490 {lab=DIV_QN}
N 240 240 400 240 {lab=DIV_QN}
N 240 490 400 490 {lab=DIV_QN}
N 600 -550 750 -550 {lab=CI2G}
N 750 -550 750 -560 {lab=CI2G}
N 750 -560 900 -560 {lab=CI2G}
N 600 550 750 550 {lab=CQ2G}
N 750 550 750 560 {lab=CQ2G}
N 750 560 900 560 {lab=CQ2G}
N 600 -300 800 -300 {lab=CLK2G_FB}
N 1100 -600 1300 -600 {lab=CLK_I}
N 1100 600 1300 600 {lab=CLK_Q}
C {devices/lab_pin.sym} 600 300 0 1 {name=l_xcd_out lab=CD2G}
C {phaseinterp.sym} 1000 -600 0 0 {name=xpi}
T {I unit at code 16, loaded by the same toggle as Q} 940 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l_xpi_vdd lab=VDD}
C {devices/lab_pin.sym} 900 -580 0 0 {name=l_xpi_vss lab=VSS}
C {devices/lab_pin.sym} 900 -540 0 0 {name=l_xpi_s4 lab=VDD}
C {devices/lab_pin.sym} 900 -520 0 0 {name=l_xpi_s3 lab=VSS}
C {devices/lab_pin.sym} 900 -500 0 0 {name=l_xpi_s2 lab=VSS}
C {devices/lab_pin.sym} 900 -480 0 0 {name=l_xpi_s1 lab=VSS}
C {devices/lab_pin.sym} 900 -460 0 0 {name=l_xpi_s0 lab=VSS}
C {devices/lab_pin.sym} 900 -440 0 0 {name=l_xpi_load lab=QLOAD}
C {devices/lab_pin.sym} 900 -420 0 0 {name=l_xpi_nflat lab=NFLAT}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l_xpi_pflat lab=PFLAT}
C {phaseinterp.sym} 1000 600 2 1 {name=xpq}
T {Q unit} 940 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 600 0 0 {name=l_xpq_vdd lab=VDD}
C {devices/lab_pin.sym} 900 580 0 0 {name=l_xpq_vss lab=VSS}
C {devices/lab_pin.sym} 900 540 0 0 {name=l_xpq_s4 lab=QS4}
C {devices/lab_pin.sym} 900 520 0 0 {name=l_xpq_s3 lab=QS3}
C {devices/lab_pin.sym} 900 500 0 0 {name=l_xpq_s2 lab=QS2}
C {devices/lab_pin.sym} 900 480 0 0 {name=l_xpq_s1 lab=QS1}
C {devices/lab_pin.sym} 900 460 0 0 {name=l_xpq_s0 lab=QS0}
C {devices/lab_pin.sym} 900 440 0 0 {name=l_xpq_load lab=QLOAD}
C {devices/lab_pin.sym} 900 420 0 0 {name=l_xpq_nflat lab=NFLAT}
C {devices/lab_pin.sym} 900 400 0 0 {name=l_xpq_pflat lab=PFLAT}
C {devices/lab_pin.sym} 150 -60 0 1 {name=l_ip lab=DIV_IP}
C {devices/lab_pin.sym} 150 -40 0 1 {name=l_in lab=DIV_IN}
C {devices/lab_pin.sym} 150 -20 0 1 {name=l_qp lab=DIV_QP}
C {devices/lab_pin.sym} 150 0 0 1 {name=l_qn lab=DIV_QN}
C {devices/lab_pin.sym} 750 -550 0 1 {name=l_ci lab=CI2G}
C {devices/lab_pin.sym} 750 550 0 1 {name=l_cq lab=CQ2G}
T {LOADS AND WIRE ESTIMATES OF THE LEVEL} -100 860 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1000 0 0 {name=C1 m=1 value=15f}
C {devices/lab_pin.sym} 0 970 0 0 {name=l_est0_p lab=CD2G}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l_est0_m lab=VSS}
T {dummy output, estimate of the feedback divider's input} 20 980 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1000 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 200 970 0 0 {name=l_est1_p lab=CKP}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l_est1_m lab=VSS}
T {wire estimate} 220 980 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1000 0 0 {name=C3 m=1 value=10f}
C {devices/lab_pin.sym} 400 970 0 0 {name=l_est2_p lab=CKN}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l_est2_m lab=VSS}
T {wire estimate} 420 980 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1000 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 600 970 0 0 {name=l_est3_p lab=CI2G}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l_est3_m lab=VSS}
T {wire estimate} 620 980 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1000 0 0 {name=C5 m=1 value=5f}
C {devices/lab_pin.sym} 800 970 0 0 {name=l_est4_p lab=CQ2G}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l_est4_m lab=VSS}
T {wire estimate} 820 980 0 0 0.15 0.15 {}
