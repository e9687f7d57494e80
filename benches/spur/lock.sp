spur bench: pfd, pump and filter in lock with the three comparators strobed
.include "@HEADER@"
.include "@NETLIST@"

* CLOCK DRIVER
* source edges of 100 ps behind 200 ohm, then two kit-sized inverters
.subckt driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

* STROBE DRIVER
* a kit inverter stands in for the logic output
.subckt strobe in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends

* THE LOCKED CORE
* bias, detector, pump, filter with the varactor wells and the levels' wire estimate, and the three
* comparators as the analog top wires them
.subckt core vdd refin fbin sqin swin
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
* the oscillator's tail input is a diode pfet; this one stands in for it
Xtail itail_ref itail_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 m=1
Xdref refin ref vdd 0 driver
Xdfb fbin fb vdd 0 driver
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb icp_ref en vpump vbuf chargepump
Vmeas vpump vctrl 0
Xlf vdd 0 vctrl preset vmid loopfilter
Ven en 0 {vdd}
Vpreset preset 0 0
Cwell vctrl 0 @CWELL@
Cwire vctrl 0 20f
Xsq sqin strobe_q vdd 0 strobe
Xsw swin strobe_w vdd 0 strobe
* The detector's averages leave its second ladder stage through 17 kohm onto 0.2 pF.
Vavgp avgps 0 {vdd/2 + 1m}
Vavgn avgns 0 {vdd/2}
Ravgp avgps avgp 17k
Ravgn avgns avgn 17k
Cavgp avgp 0 0.2p
Cavgn avgn 0 0.2p
Xcmpq vdd 0 avgp avgn strobe_q q_sign clkcomp
Xcmphi vdd 0 vbuf vhi strobe_w v_hi clkcomp
Xcmplo vdd 0 vlo vbuf strobe_w v_lo clkcomp
Cq q_sign 0 5f
Chi v_hi 0 5f
Clo v_lo 0 5f
.ends

* SOURCES
* FB lags REF by @TERR@ at the sources. clk_sys is REF divided by two, so the logic's strobes
* follow a REF edge by a flip-flop delay: STROBE_Q every clk_sys cycle, STROBE_W once at @T_W@.
Vdd vdd 0 {vdd}
Vrefs refs 0 pulse(0 {vdd} @T_REF0@ 100p 100p 3.9n 8n)
Vfbs fbs 0 pulse(0 {vdd} {@T_REF0@ + @TERR@} 100p 100p 3.9n 8n)
Vsqs sqs 0 pulse({vdd} 0 {@T_REF0@ + @T_STROBE@} 100p 100p 7.9n 16n)
Vsws sws 0 pwl(0 {vdd} {@T_W@} {vdd} {@T_W@ + 100p} 0 {@T_W@ + 8n} 0 {@T_W@ + 8.1n} {vdd})

* LOCKED CORE
Rref refs refa 200
Rfb fbs fba 200
Rsq sqs sqa 200
Rsw sws swa 200
Xa vdd refa fba sqa swa core

.ic @ICS@
.options method=trap klu
.save @VECTORS@

.control
tran 2p @T_STOP@ 0 25p
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ @VECTORS@
.endc
.end
