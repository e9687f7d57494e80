pump and filter noise: filter with the idle pump on VCTRL, and the pump's current with both sources on
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 {vdd}

* IDLE PUMP INTO THE FILTER AND THE VARACTOR WELLS
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
Xtail itail_ref itail_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 m=1
Xcp vdd 0 0 vdd 0 vdd icp_ref en vctrl vbuf chargepump
Xlf vdd 0 vctrl 0 vmid loopfilter
Cwell vctrl 0 @CWELL@
* holds VCTRL at the lock point at DC and is open above 20 Hz
Lhold vctrl vset 1e6
Vset vset 0 @VLOCK@ ac 1

* BOTH SOURCES STEERED INTO A HELD VCTRL, its current read as a noiseless voltage
Xbias2 vdd 0 pd nbias2 pbias2 icp_ref2 itail_ref2 vmid2 vlo2 vhi2 nflat2 pflat2 vck2 cgm_bias
Xtail2 itail_ref2 itail_ref2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 m=1
Xcp2 vdd 0 vdd 0 vdd 0 icp_ref2 en vctrl2 vbuf2 chargepump
Vsense vctrl2 vset 0
Hsense sense 0 vsense 1
Rsense sense 0 1e12

.control
set wr_singlescale
set wr_vecnames
noise v(vctrl) vset dec 10 1e3 1e9
setplot noise1
wrdata @IDLE@ onoise_spectrum
destroy all
noise v(sense) vset dec 10 1e3 1e9
setplot noise1
wrdata @BOTH@ onoise_spectrum
.endc
.end
