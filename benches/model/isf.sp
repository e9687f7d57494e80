oscillator impulse sensitivity from small charge kicks across the tank in one run
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
Xicp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1

* OSCILLATOR WITH ITS LOADS, in the lock band at the lock voltage
Xvco vdd 0 vctrl b4 b3 b2 b1 b0 itail_ref outp outn ct lcvco
Xcoil outp outn ct 0 coil_pi
Cwire_p outp 0 @CWIRE@
Cwire_n outn 0 @CWIRE@
Xdiv vdd 0 outp outn nbias ip in qp qn vck cmldiv2
Xci vdd 0 ip in nbias ci cml2cmos
Xcf vdd 0 ip in nbias cf cml2cmos
Xcq vdd 0 qp qn nbias cq cml2cmos
Xcd vdd 0 qp qn nbias cd cml2cmos
* feedback divider off during the kicks (see osc.sp), on for the delay run after them
* The delay run lasts 22 ns: FB's period is 8 ns, and 14 ns gave a single FB edge at some starts.
Vddfb vddfb 0 0
Xfb vddfb 0 cf fb tspcdiv16
Cci ci 0 10f
Ccq cq 0 10f
Ccd cd 0 10f
Cfb fb 0 10f
Vctrl vctrl 0 @VLOCK@
Vb4 b4s 0 @B4@
Vb3 b3s 0 @B3@
Vb2 b2s 0 @B2@
Vb1 b1s 0 @B1@
Vb0 b0s 0 @B0@
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k

* KICKS: positive charge into OUTP, taken from OUTN
Ikick outn outp pwl(@KICKS@)

.ic v(outp)=@CM_P@ v(outn)=@CM_N@
.options method=trap klu
.save v(outp) v(outn) v(ct) v(fb) v(cf) v(ip) v(in) v(xfb.clk2) v(xfb.clk3) v(xfb.clk4)

.control
set wr_singlescale
set wr_vecnames
tran 2.5p @T_STOP@ 0 2.5p
wrdata @TABLE@ v(outp) v(outn) v(ct)
destroy all
alter ikick pwl=[ 0 0 1n 0 ]
alter vddfb dc=@VDD@
tran 5p 22n 0 5p
wrdata @DELAY_TABLE@ @DELAY_VECTORS@
.endc
.end
