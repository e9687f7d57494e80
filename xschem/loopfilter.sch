v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p_VCTRL lab=VCTRL}
C {devices/ipin.sym} -400 120 0 0 {name=p_PRESET lab=PRESET}
C {devices/ipin.sym} -400 160 0 0 {name=p_VMID lab=VMID}
T {FILTER} 0 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R1 W=1.41 L=42.215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 90 0 1 {name=l1 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 0 150 0 1 {name=l2 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {10.0 k at 27 C} -60 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 120 0 0 {name=C1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 260 90 0 1 {name=l4 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 260 150 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {64 x 1.25 pF = 80 pF} 200 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 120 0 0 {name=C2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 520 90 0 1 {name=l6 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 520 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {2 x 1.25 pF = 2.5 pF} 460 165 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 120 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 780 90 0 1 {name=l8 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 780 150 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {wire estimate 20 fF} 720 165 0 0 0.2 0.2 {}
T {PRESET SWITCHES} 0 300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l10 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} -20 420 0 0 {name=l11 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 20 390 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {min inverter} -60 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 420 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 390 0 1 {name=l14 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 240 420 0 0 {name=l15 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 280 450 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 420 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {min inverter} 200 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 420 0 0 {name=MS1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 390 0 1 {name=l18 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 500 420 0 0 {name=l19 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 540 450 0 1 {name=l20 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 540 420 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {1.5 k, small injection} 460 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 420 0 0 {name=MS2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l22 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 760 420 0 0 {name=l23 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 800 390 0 1 {name=l24 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 800 420 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {conducts near 1.4 V} 720 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 420 0 0 {name=MS3 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l26 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l27 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l28 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {presets C1, 400 Ohm} 980 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 420 0 0 {name=MS4 W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l30 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l31 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l32 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {as MS2} 1240 465 0 0 0.2 0.2 {}
