varactor wells seen from VCTRL at the lock point
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
Xicp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1
Xvco vdd 0 vctrl b4 b3 b2 b1 b0 itail_ref outp outn ct lcvco
Xcoil outp outn ct 0 coil_pi
Vctrl vctrl 0 dc @VLOCK@ ac 1
Vb4 b4 0 @B4@
Vb3 b3 0 @B3@
Vb2 b2 0 @B2@
Vb1 b1 0 @B1@
Vb0 b0 0 @B0@

.control
ac lin 3 1e6 10e6
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ imag(i(vctrl))
.endc
.end
