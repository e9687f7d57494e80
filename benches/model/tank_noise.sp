oscillator device noise with the tank held at points of its cycle
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
Xicp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1

* The coil is left out and its loss is added from its values: held tank nodes would turn its
* series resistor into a large low-frequency noise current that the running tank never sees.
Xvco vdd 0 vctrl b4 b3 b2 b1 b0 itail_ref outp outn ct lcvco
Vhp outp 0 1.0
Vhn outn 0 1.0
Vct ct 0 1.0
Vctrl vctrl 0 @VLOCK@
Vb4 b4 0 @B4@
Vb3 b3 0 @B3@
Vb2 b2 0 @B2@
Vb1 b1 0 @B1@
Vb0 b0 0 @B0@

* differential noise current (i(vhp) - i(vhn)) / 2, as a noiseless voltage
Hp half 0 vhp 0.5
Hn diff half vhn -0.5
Rdiff diff 0 1e12
* input of the noise analysis, a differential current into the tank
Iin outn outp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
@POINTS@
.endc
.end
