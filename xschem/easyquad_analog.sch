v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/place_levels.py; the level only wires cells.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} 0 120 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} 0 150 0 0 {name=p6 lab=PRESET}
C {devices/ipin.sym} 0 180 0 0 {name=p7 lab=B4}
C {devices/ipin.sym} 0 210 0 0 {name=p8 lab=B3}
C {devices/ipin.sym} 0 240 0 0 {name=p9 lab=B2}
C {devices/ipin.sym} 0 270 0 0 {name=p10 lab=B1}
C {devices/ipin.sym} 0 300 0 0 {name=p11 lab=B0}
C {devices/ipin.sym} 0 330 0 0 {name=p12 lab=QS4}
C {devices/ipin.sym} 0 360 0 0 {name=p13 lab=QS3}
C {devices/ipin.sym} 0 390 0 0 {name=p14 lab=QS2}
C {devices/ipin.sym} 0 420 0 0 {name=p15 lab=QS1}
C {devices/ipin.sym} 0 450 0 0 {name=p16 lab=QS0}
C {devices/ipin.sym} 0 480 0 0 {name=p17 lab=QLOAD}
C {devices/ipin.sym} 0 510 0 0 {name=p18 lab=STROBE_Q}
C {devices/ipin.sym} 0 540 0 0 {name=p19 lab=STROBE_W}
C {devices/opin.sym} 0 570 0 0 {name=p20 lab=CLK_I}
C {devices/opin.sym} 0 600 0 0 {name=p21 lab=CLK_Q}
C {devices/opin.sym} 0 630 0 0 {name=p22 lab=CLK_SYS}
C {devices/opin.sym} 0 660 0 0 {name=p23 lab=FB}
C {devices/opin.sym} 0 690 0 0 {name=p24 lab=Q_SIGN}
C {devices/opin.sym} 0 720 0 0 {name=p25 lab=V_HI}
C {devices/opin.sym} 0 750 0 0 {name=p26 lab=V_LO}
C {cgm_bias.sym} 400 0 0 0 {name=xbias}
T {bias} 340 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 10 0 0 {name=l_xbias_VDD lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_xbias_VSS lab=VSS}
C {devices/lab_pin.sym} 320 50 0 0 {name=l_xbias_PD lab=PD}
C {devices/lab_pin.sym} 480 10 0 1 {name=l_xbias_NBIAS lab=NBIAS}
C {devices/lab_pin.sym} 480 30 0 1 {name=l_xbias_PBIAS lab=PBIAS}
C {devices/lab_pin.sym} 480 50 0 1 {name=l_xbias_ICP_REF lab=ICP_REF}
C {devices/lab_pin.sym} 480 70 0 1 {name=l_xbias_ITAIL_REF lab=ITAIL_REF}
C {devices/lab_pin.sym} 480 90 0 1 {name=l_xbias_VMID lab=VMID}
C {devices/lab_pin.sym} 480 110 0 1 {name=l_xbias_VLO lab=VLO}
C {devices/lab_pin.sym} 480 130 0 1 {name=l_xbias_VHI lab=VHI}
C {devices/lab_pin.sym} 480 150 0 1 {name=l_xbias_NFLAT lab=NFLAT}
C {devices/lab_pin.sym} 480 170 0 1 {name=l_xbias_PFLAT lab=PFLAT}
C {devices/lab_pin.sym} 480 190 0 1 {name=l_xbias_VCK lab=VCK}
C {pfd.sym} 900 0 0 0 {name=xpfd}
T {detector} 840 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l_xpfd_VDD lab=VDD}
C {devices/lab_pin.sym} 900 120 0 0 {name=l_xpfd_VSS lab=VSS}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l_xpfd_REF lab=REF}
C {devices/lab_pin.sym} 820 30 0 0 {name=l_xpfd_FB lab=FB}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l_xpfd_UP lab=UP}
C {devices/lab_pin.sym} 980 -20 0 1 {name=l_xpfd_UPB lab=UPB}
C {devices/lab_pin.sym} 980 20 0 1 {name=l_xpfd_DN lab=DN}
C {devices/lab_pin.sym} 980 60 0 1 {name=l_xpfd_DNB lab=DNB}
C {chargepump.sym} 1400 0 0 0 {name=xcp}
T {pump} 1340 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -160 0 0 {name=l_xcp_VDD lab=VDD}
C {devices/lab_pin.sym} 1400 160 0 0 {name=l_xcp_VSS lab=VSS}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l_xcp_UP lab=UP}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l_xcp_UPB lab=UPB}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l_xcp_DN lab=DN}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l_xcp_DNB lab=DNB}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l_xcp_ICP_REF lab=ICP_REF}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l_xcp_EN lab=EN}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l_xcp_VCTRL lab=VCTRL}
C {devices/lab_pin.sym} 1480 40 0 1 {name=l_xcp_VBUF lab=VBUF}
C {loopfilter.sym} 1900 0 0 0 {name=xlf}
T {filter} 1840 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 10 0 0 {name=l_xlf_VDD lab=VDD}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l_xlf_VSS lab=VSS}
C {devices/lab_pin.sym} 1980 10 0 1 {name=l_xlf_VCTRL lab=VCTRL}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l_xlf_PRESET lab=PRESET}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l_xlf_VMID lab=VMID}
C {lcvco.sym} 400 600 0 0 {name=xvco}
T {oscillator} 340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 610 0 0 {name=l_xvco_VDD lab=VDD}
C {devices/lab_pin.sym} 320 630 0 0 {name=l_xvco_VSS lab=VSS}
C {devices/lab_pin.sym} 320 650 0 0 {name=l_xvco_VCTRL lab=VCTRL}
C {devices/lab_pin.sym} 320 670 0 0 {name=l_xvco_B4 lab=B4}
C {devices/lab_pin.sym} 320 690 0 0 {name=l_xvco_B3 lab=B3}
C {devices/lab_pin.sym} 320 710 0 0 {name=l_xvco_B2 lab=B2}
C {devices/lab_pin.sym} 320 730 0 0 {name=l_xvco_B1 lab=B1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l_xvco_B0 lab=B0}
C {devices/lab_pin.sym} 320 770 0 0 {name=l_xvco_ITAIL_REF lab=ITAIL_REF}
C {devices/lab_pin.sym} 480 790 0 1 {name=l_xvco_OUTP lab=VCO_P}
C {devices/lab_pin.sym} 480 810 0 1 {name=l_xvco_OUTN lab=VCO_N}
C {devices/lab_pin.sym} 480 830 0 1 {name=l_xvco_CT lab=VCO_CT}
C {coil_pi.sym} 900 600 0 0 {name=xcoil}
T {coil, outside any drawn cell} 840 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 610 0 0 {name=l_xcoil_P lab=VCO_P}
C {devices/lab_pin.sym} 980 630 0 1 {name=l_xcoil_N lab=VCO_N}
C {devices/lab_pin.sym} 980 650 0 1 {name=l_xcoil_CT lab=VCO_CT}
C {devices/lab_pin.sym} 820 670 0 0 {name=l_xcoil_VSS lab=VSS}
C {quadcore.sym} 1400 600 0 0 {name=xqc}
T {drawn block} 1340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l_xqc_VDD lab=VDD}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l_xqc_VSS lab=VSS}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l_xqc_CKP lab=VCO_P}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l_xqc_CKN lab=VCO_N}
C {devices/lab_pin.sym} 1280 680 0 0 {name=l_xqc_NBIAS lab=NBIAS}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l_xqc_VCK lab=VCK}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l_xqc_NFLAT lab=NFLAT}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l_xqc_PFLAT lab=PFLAT}
C {devices/lab_pin.sym} 1280 760 0 0 {name=l_xqc_QS4 lab=QS4}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l_xqc_QS3 lab=QS3}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l_xqc_QS2 lab=QS2}
C {devices/lab_pin.sym} 1280 820 0 0 {name=l_xqc_QS1 lab=QS1}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l_xqc_QS0 lab=QS0}
C {devices/lab_pin.sym} 1280 860 0 0 {name=l_xqc_QLOAD lab=QLOAD}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l_xqc_CLK_I lab=CLK_I}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l_xqc_CLK_Q lab=CLK_Q}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l_xqc_CLK2G_FB lab=CLK2G_FB}
C {tspcdiv16.sym} 1900 600 0 0 {name=xfbdiv}
T {feedback divider} 1840 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 540 0 0 {name=l_xfbdiv_VDD lab=VDD}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l_xfbdiv_VSS lab=VSS}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l_xfbdiv_CLK lab=CLK2G_FB}
C {devices/lab_pin.sym} 2000 600 0 1 {name=l_xfbdiv_OUT lab=FB}
C {tspcdiv2.sym} 400 1200 0 0 {name=xsysdiv}
T {logic clock} 340 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 1140 0 0 {name=l_xsysdiv_VDD lab=VDD}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l_xsysdiv_VSS lab=VSS}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l_xsysdiv_CLK lab=REF}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l_xsysdiv_OUT lab=CLK_SYS}
C {quaddet.sym} 900 1200 0 0 {name=xqd}
T {quadrature detector} 840 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1120 0 0 {name=l_xqd_VDD lab=VDD}
C {devices/lab_pin.sym} 900 1280 0 0 {name=l_xqd_VSS lab=VSS}
C {devices/lab_pin.sym} 800 1180 0 0 {name=l_xqd_CLKI lab=CLK_I}
C {devices/lab_pin.sym} 800 1220 0 0 {name=l_xqd_CLKQ lab=CLK_Q}
C {devices/lab_pin.sym} 1000 1180 0 1 {name=l_xqd_AVGP lab=AVGP}
C {devices/lab_pin.sym} 1000 1220 0 1 {name=l_xqd_AVGN lab=AVGN}
C {clkcomp.sym} 1400 1200 0 0 {name=xcmpq}
T {quadrature sign} 1340 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1100 0 0 {name=l_xcmpq_VDD lab=VDD}
C {devices/lab_pin.sym} 1400 1300 0 0 {name=l_xcmpq_VSS lab=VSS}
C {devices/lab_pin.sym} 1300 1160 0 0 {name=l_xcmpq_INP lab=AVGP}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l_xcmpq_INN lab=AVGN}
C {devices/lab_pin.sym} 1300 1240 0 0 {name=l_xcmpq_CLK lab=STROBE_Q}
C {devices/lab_pin.sym} 1500 1160 0 1 {name=l_xcmpq_OUT lab=Q_SIGN}
C {clkcomp.sym} 1900 1200 0 0 {name=xcmphi}
T {window high, reads the buffered VCTRL} 1840 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l_xcmphi_VDD lab=VDD}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l_xcmphi_VSS lab=VSS}
C {devices/lab_pin.sym} 1800 1160 0 0 {name=l_xcmphi_INP lab=VBUF}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l_xcmphi_INN lab=VHI}
C {devices/lab_pin.sym} 1800 1240 0 0 {name=l_xcmphi_CLK lab=STROBE_W}
C {devices/lab_pin.sym} 2000 1160 0 1 {name=l_xcmphi_OUT lab=V_HI}
C {clkcomp.sym} 400 1800 0 0 {name=xcmplo}
T {window low, reads the buffered VCTRL} 340 1640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 1700 0 0 {name=l_xcmplo_VDD lab=VDD}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l_xcmplo_VSS lab=VSS}
C {devices/lab_pin.sym} 300 1760 0 0 {name=l_xcmplo_INP lab=VLO}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l_xcmplo_INN lab=VBUF}
C {devices/lab_pin.sym} 300 1840 0 0 {name=l_xcmplo_CLK lab=STROBE_W}
C {devices/lab_pin.sym} 500 1760 0 1 {name=l_xcmplo_OUT lab=V_LO}
C {devices/capa.sym} 400 2400 0 0 {name=C1 m=1 value=10f}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l_wire0_p lab=FB}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l_wire0_m lab=VSS}
T {wire estimate} 420 2380 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 2400 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l_wire1_p lab=CLK2G_FB}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l_wire1_m lab=VSS}
T {wire estimate} 620 2380 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 2400 0 0 {name=C3 m=1 value=10f}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l_wire2_p lab=REF}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l_wire2_m lab=VSS}
T {wire estimate} 820 2380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 2400 0 0 {name=C4 m=1 value=10f}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l_wire3_p lab=VCO_P}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l_wire3_m lab=VSS}
T {wire estimate, tank to divider} 1020 2380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 2400 0 0 {name=C5 m=1 value=10f}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l_wire4_p lab=VCO_N}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l_wire4_m lab=VSS}
T {wire estimate, tank to divider} 1220 2380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 2400 0 0 {name=C6 m=1 value=20f}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l_wire5_p lab=VCTRL}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l_wire5_m lab=VSS}
T {wire estimate} 1420 2380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 2400 0 0 {name=C7 m=1 value=3f}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l_wire6_p lab=UP}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l_wire6_m lab=VSS}
T {wire estimate} 1620 2380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 2400 0 0 {name=C8 m=1 value=3f}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l_wire7_p lab=DN}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l_wire7_m lab=VSS}
T {wire estimate} 1820 2380 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 2400 0 0 {name=C9 m=1 value=3f}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l_wire8_p lab=UPB}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l_wire8_m lab=VSS}
T {wire estimate} 2020 2380 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 2400 0 0 {name=C10 m=1 value=3f}
C {devices/lab_pin.sym} 2200 2370 0 0 {name=l_wire9_p lab=DNB}
C {devices/lab_pin.sym} 2200 2430 0 0 {name=l_wire9_m lab=VSS}
T {wire estimate} 2220 2380 0 0 0.15 0.15 {}
