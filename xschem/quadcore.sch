v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/place_levels.py; the level only wires cells.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=CKN}
C {devices/ipin.sym} 0 120 0 0 {name=p5 lab=NBIAS}
C {devices/ipin.sym} 0 150 0 0 {name=p6 lab=VCK}
C {devices/ipin.sym} 0 180 0 0 {name=p7 lab=NFLAT}
C {devices/ipin.sym} 0 210 0 0 {name=p8 lab=PFLAT}
C {devices/ipin.sym} 0 240 0 0 {name=p9 lab=QS4}
C {devices/ipin.sym} 0 270 0 0 {name=p10 lab=QS3}
C {devices/ipin.sym} 0 300 0 0 {name=p11 lab=QS2}
C {devices/ipin.sym} 0 330 0 0 {name=p12 lab=QS1}
C {devices/ipin.sym} 0 360 0 0 {name=p13 lab=QS0}
C {devices/ipin.sym} 0 390 0 0 {name=p14 lab=QLOAD}
C {devices/opin.sym} 0 420 0 0 {name=p15 lab=CLK_I}
C {devices/opin.sym} 0 450 0 0 {name=p16 lab=CLK_Q}
C {devices/opin.sym} 0 480 0 0 {name=p17 lab=CLK2G_FB}
C {cmldiv2.sym} 400 0 0 0 {name=xdiv}
T {divider} 340 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l_xdiv_VDD lab=VDD}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l_xdiv_VSS lab=VSS}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l_xdiv_CKP lab=CKP}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_xdiv_CKN lab=CKN}
C {devices/lab_pin.sym} 300 20 0 0 {name=l_xdiv_NBIAS lab=NBIAS}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l_xdiv_IP lab=DIV_IP}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l_xdiv_IN lab=DIV_IN}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l_xdiv_QP lab=DIV_QP}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_xdiv_QN lab=DIV_QN}
C {devices/lab_pin.sym} 300 40 0 0 {name=l_xdiv_VCK lab=VCK}
C {cml2cmos.sym} 900 0 0 0 {name=xci}
T {I path} 840 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l_xci_VDD lab=VDD}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l_xci_VSS lab=VSS}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l_xci_INP lab=DIV_IP}
C {devices/lab_pin.sym} 800 10 0 0 {name=l_xci_INN lab=DIV_IN}
C {devices/lab_pin.sym} 800 30 0 0 {name=l_xci_NBIAS lab=NBIAS}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l_xci_OUT lab=CI2G}
C {cml2cmos.sym} 1400 0 0 0 {name=xcf}
T {feedback path} 1340 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l_xcf_VDD lab=VDD}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l_xcf_VSS lab=VSS}
C {devices/lab_pin.sym} 1300 -10 0 0 {name=l_xcf_INP lab=DIV_IP}
C {devices/lab_pin.sym} 1300 10 0 0 {name=l_xcf_INN lab=DIV_IN}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l_xcf_NBIAS lab=NBIAS}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=l_xcf_OUT lab=CLK2G_FB}
C {cml2cmos.sym} 1900 0 0 0 {name=xcq}
T {Q path} 1840 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -50 0 0 {name=l_xcq_VDD lab=VDD}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l_xcq_VSS lab=VSS}
C {devices/lab_pin.sym} 1800 -10 0 0 {name=l_xcq_INP lab=DIV_QP}
C {devices/lab_pin.sym} 1800 10 0 0 {name=l_xcq_INN lab=DIV_QN}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l_xcq_NBIAS lab=NBIAS}
C {devices/lab_pin.sym} 2000 -50 0 1 {name=l_xcq_OUT lab=CQ2G}
C {cml2cmos.sym} 400 600 0 0 {name=xcd}
T {Q dummy, balances the divider's load} 340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 550 0 0 {name=l_xcd_VDD lab=VDD}
C {devices/lab_pin.sym} 300 570 0 0 {name=l_xcd_VSS lab=VSS}
C {devices/lab_pin.sym} 300 590 0 0 {name=l_xcd_INP lab=DIV_QP}
C {devices/lab_pin.sym} 300 610 0 0 {name=l_xcd_INN lab=DIV_QN}
C {devices/lab_pin.sym} 300 630 0 0 {name=l_xcd_NBIAS lab=NBIAS}
C {devices/lab_pin.sym} 500 550 0 1 {name=l_xcd_OUT lab=CD2G}
C {phaseinterp.sym} 900 600 0 0 {name=xpi}
T {I unit at code 16, loaded by the same toggle as Q} 840 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 600 0 0 {name=l_xpi_VDD lab=VDD}
C {devices/lab_pin.sym} 800 620 0 0 {name=l_xpi_VSS lab=VSS}
C {devices/lab_pin.sym} 800 640 0 0 {name=l_xpi_CLKIN lab=CI2G}
C {devices/lab_pin.sym} 800 660 0 0 {name=l_xpi_S4 lab=VDD}
C {devices/lab_pin.sym} 800 680 0 0 {name=l_xpi_S3 lab=VSS}
C {devices/lab_pin.sym} 800 700 0 0 {name=l_xpi_S2 lab=VSS}
C {devices/lab_pin.sym} 800 720 0 0 {name=l_xpi_S1 lab=VSS}
C {devices/lab_pin.sym} 800 740 0 0 {name=l_xpi_S0 lab=VSS}
C {devices/lab_pin.sym} 800 760 0 0 {name=l_xpi_LOAD lab=QLOAD}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l_xpi_CLKOUT lab=CLK_I}
C {devices/lab_pin.sym} 800 780 0 0 {name=l_xpi_NFLAT lab=NFLAT}
C {devices/lab_pin.sym} 800 800 0 0 {name=l_xpi_PFLAT lab=PFLAT}
C {phaseinterp.sym} 1400 600 0 0 {name=xpq}
T {Q unit} 1340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l_xpq_VDD lab=VDD}
C {devices/lab_pin.sym} 1300 620 0 0 {name=l_xpq_VSS lab=VSS}
C {devices/lab_pin.sym} 1300 640 0 0 {name=l_xpq_CLKIN lab=CQ2G}
C {devices/lab_pin.sym} 1300 660 0 0 {name=l_xpq_S4 lab=QS4}
C {devices/lab_pin.sym} 1300 680 0 0 {name=l_xpq_S3 lab=QS3}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l_xpq_S2 lab=QS2}
C {devices/lab_pin.sym} 1300 720 0 0 {name=l_xpq_S1 lab=QS1}
C {devices/lab_pin.sym} 1300 740 0 0 {name=l_xpq_S0 lab=QS0}
C {devices/lab_pin.sym} 1300 760 0 0 {name=l_xpq_LOAD lab=QLOAD}
C {devices/lab_pin.sym} 1500 600 0 1 {name=l_xpq_CLKOUT lab=CLK_Q}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l_xpq_NFLAT lab=NFLAT}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l_xpq_PFLAT lab=PFLAT}
C {devices/capa.sym} 400 1200 0 0 {name=C1 m=1 value=15f}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l_wire0_p lab=CD2G}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l_wire0_m lab=VSS}
T {dummy output, estimate of the feedback divider's input} 420 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1200 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l_wire1_p lab=CKP}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l_wire1_m lab=VSS}
T {wire estimate} 620 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1200 0 0 {name=C3 m=1 value=10f}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l_wire2_p lab=CKN}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l_wire2_m lab=VSS}
T {wire estimate} 820 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1200 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l_wire3_p lab=CI2G}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l_wire3_m lab=VSS}
T {wire estimate} 1020 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1200 0 0 {name=C5 m=1 value=5f}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l_wire4_p lab=CQ2G}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l_wire4_m lab=VSS}
T {wire estimate} 1220 1180 0 0 0.15 0.15 {}
