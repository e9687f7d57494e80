oscillator with its divider load
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
* the pump's reference input is a diode pfet; this one stands in for it
Xicp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1

* OSCILLATOR, COIL AND DIVIDER
Xvco vdd 0 vctrl b4 b3 b2 b1 b0 itail_ref outp outn ct lcvco
Xcoil outp outn ct 0 coil_pi
* wire estimates of the levels above, from tank to divider
Cwire_p outp 0 @CWIRE@
Cwire_n outn 0 @CWIRE@
Xdiv vdd 0 outp outn nbias ip in qp qn vck cmldiv2
Xci vdd 0 ip in nbias ci cml2cmos
Xcf vdd 0 ip in nbias cf cml2cmos
Xcq vdd 0 qp qn nbias cq cml2cmos
Xcd vdd 0 qp qn nbias cd cml2cmos
* converter loads, estimates of the interpolator and divider inputs
Cci ci 0 10f
Ccf cf 0 10f
Ccq cq 0 10f
Ccd cd 0 10f

* CONTROL VOLTAGE AND BAND, set per point below
Vctrl vctrl 0 0.8
Vb4 b4s 0 0
Vb3 b3s 0 0
Vb2 b2s 0 0
Vb1 b1s 0 0
Vb0 b0s 0 0
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k

* Start the tank with a small imbalance: the coil's DC current at the operating point then
* rings the tank near its final amplitude at once.
.ic v(outp)=@CM_P@ v(outn)=@CM_N@
.options method=trap klu
.save v(outp) v(outn) v(vlo) v(vmid) v(vhi)

.control
set wr_singlescale
set wr_vecnames
op
print v(vlo) v(vmid) v(vhi)
@POINTS@
.endc
.end
