charge pump current and loop filter values
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
* the oscillator's tail input is a diode pfet; this one stands in for it
Xtail itail_ref itail_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 m=1

* PUMP INTO A HELD CONTROL VOLTAGE
Xcp vdd 0 up upb dn dnb icp_ref en vhold vbuf chargepump
Vhold vhold 0 @VLOCK@
Ven en 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* IDLE PUMP WITH THE FILTER AND THE VARACTOR WELLS, FOR THE AC FIT
Xbias2 vdd 0 pd nbias2 pbias2 icp_ref2 itail_ref2 vmid2 vlo2 vhi2 nflat2 pflat2 vck2 cgm_bias
Xtail2 itail_ref2 itail_ref2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 m=1
Xcpf vdd 0 0 vdd 0 vdd icp_ref2 vdd vctrl vbuf2 chargepump
Xlf vdd 0 vctrl 0 vmid loopfilter
Cwell vctrl 0 @CWELL@
* holds VCTRL at the lock point at DC and is open at the fit frequencies
Rhold vctrl vset 100G
Vset vset 0 @VLOCK@
Iac 0 vctrl dc 0 ac 1

.control
op
print i(vhold)
alter vup dc=@VDD@
alter vupb dc=0
op
print i(vhold)
alter vup dc=0
alter vupb dc=@VDD@
alter vdn dc=@VDD@
alter vdnb dc=0
op
print i(vhold)
alter ven dc=0
op
print i(vhold)
ac lin 3 1e6 1e9
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ real(v(vctrl)) imag(v(vctrl))
.endc
.end
