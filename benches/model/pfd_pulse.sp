detector pulses in lock, driving the pump and filter
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
Xtail itail_ref itail_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 m=1

* REF AND FB aligned, 100 ps edges through a source resistance
Vref refs 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
Rref refs ref 200
Vfb fbs 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
Rfb fbs fb 200
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb icp_ref en vctrl vbuf chargepump
Xlf vdd 0 vctrl 0 vmid loopfilter
Cwell vctrl 0 @CWELL@
Ven en 0 {vdd}
.ic v(vctrl)=@VLOCK@ v(xlf.@C1NODE@)=@VLOCK@

.options method=trap klu
.save v(up) v(dn)
.control
set wr_singlescale
set wr_vecnames
tran 5p 18n 0 5p
wrdata @TABLE@ v(up) v(dn)
.endc
.end
