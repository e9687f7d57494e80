settling run: transistor detector, pump and filter around a fitted oscillator and dividers
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
Xtail itail_ref itail_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 m=1

* DETECTOR, PUMP AND FILTER
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb icp_ref en vctrl vbuf chargepump
Xlf vdd 0 vctrl preset vmid loopfilter
Ven en 0 {vdd}
Vpreset preset 0 0

* REFERENCE, 125 MHz with 100 ps edges
Vref refs 0 pulse(0 {vdd} @T_REF0@ 100p 100p 3.9n 8n)
Rref refs ref 50

* FITTED OSCILLATOR AND DIVIDERS
* dev holds the feedback phase gained over an ideal 125 MHz clock, in cycles. The oscillator is a
* cubic in VCTRL fitted to the band's sweep, and straight beyond the swept range.
Bdev 0 dev I = (@FREQ@)/@N@ - @FREF@
Cdev dev 0 1
Bfb fbs 0 V = {vdd}/2*(1 + tanh(@SHARP@*sin(2*pi*(@FREF@*time + v(dev)))))
Rfb fbs fb 50
* varactor wells on VCTRL, from the oscillator's AC run
Cwell vctrl 0 @CWELL@

@NODESETS@
.ic v(dev)=@DEV0@ v(vctrl)=@VSTART@
* the detector's outputs start low, else Newton can find no operating point with the pump enabled
.ic v(up)=0 v(dn)=0 v(upb)=@VDD@ v(dnb)=@VDD@
.options method=trap klu
.save v(ref) v(fb) v(vctrl)

.control
tran 50p @T_STOP@ 0 50p @UIC@
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ v(ref) v(fb) v(vctrl)
.endc
.end
