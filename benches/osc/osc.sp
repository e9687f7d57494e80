oscillator bank, start-up gain, Kvco and band-step kick
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
* stands in for the pump's diode pfet on ICP_REF
Xicp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1

* OSCILLATOR, COIL AND DIVIDER LOAD
Xvco vdd 0 well b4 b3 b2 b1 b0 itail_ref outp outn ct lcvco
Xcoil outp outn ct 0 coil_pi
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

* CONTROL VOLTAGE
* Vwell reads the charge that the varactor wells draw from the filter.
Vctrl vctrl 0 dc 0.8 ac 0
Vwell vctrl well 0

* BAND BITS, THROUGH THE LOGIC'S OUTPUT RESISTANCE
Vb4 b4s 0 0
Vb3 b3s 0 0
Vb2 b2s 0 0
Vb1 b1s 0 0
Vb0 b0s 0 0
* The step sources carry a band change in the kick run and are zero elsewhere.
Vs4 b4t b4s pulse(0 0 1n 50p 50p 1 2)
Vs3 b3t b3s pulse(0 0 1n 50p 50p 1 2)
Vs2 b2t b2s pulse(0 0 1n 50p 50p 1 2)
Vs1 b1t b1s pulse(0 0 1n 50p 50p 1 2)
Vs0 b0t b0s pulse(0 0 1n 50p 50p 1 2)
Rb4 b4t b4 1k
Rb3 b3t b3 1k
Rb2 b2t b2 1k
Rb1 b1t b1 1k
Rb0 b0t b0 1k

* START AND PROBE
* A 40 ps current pulse across the tank sets it ringing near its final amplitude.
Ikick outp outn pulse(0 @KICK@ 10p 10p 10p 20p 1)
Iprobe outn outp dc 0 ac 0

.options method=trap klu
.save v(outp) v(outn) i(vwell) v(vlo) v(vmid) v(vhi)

.control
set wr_singlescale
set wr_vecnames
op
print v(vlo) v(vmid) v(vhi)
@POINTS@
.endc
.end
