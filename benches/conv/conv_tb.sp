conv bench: cmldiv2 at 4 GHz with its four converters and their next stages
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES: the converters have their own for the power figure
Vdd vdd 0 {vdd}
Vconv vconv 0 {vdd}

* BIAS
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias

* TANK, 100 ohm per side
* The amplitude drops from the nominal to the smallest at SWAP, on a whole period of the input, so
* the sine stays continuous and the coupling capacitors keep their charge.
Vtankp tankp 0 sin(@TANK_CM@ @AMPLITUDE@ @FIN@ 0 0 0)
Vtankn tankn 0 sin(@TANK_CM@ @AMPLITUDE@ @FIN@ 0 0 180)
Vdropp tankp dropp sin(0 @DROP@ @FIN@ @SWAP@ 0 0)
Vdropn tankn dropn sin(0 @DROP@ @FIN@ @SWAP@ 0 180)
Rtankp dropp ckp 100
Rtankn dropn ckn 100

* DIVIDER AND CONVERTERS, wired as in quadcore
Xdiv vdd 0 ckp ckn nbias div_ip div_in div_qp div_qn vck cmldiv2
Xconv_i vconv 0 div_ip div_in nbias ci2g cml2cmos
Xconv_fb vconv 0 div_ip div_in nbias clk2g_fb cml2cmos
Xconv_q vconv 0 div_qp div_qn nbias cq2g cml2cmos
Xconv_dummy vconv 0 div_qp div_qn nbias cd2g cml2cmos

* NEXT STAGES
Xnext_i vdd 0 ci2g phaseinterp_input
Xnext_q vdd 0 cq2g phaseinterp_input
Xfbdiv vdd 0 clk2g_fb fb tspcdiv16

* WIRE ESTIMATES OF THE LEVELS
@WIRES@

@PI_INPUT@

* START KICK
* The divider rests at its symmetric operating point, so a 6 fC pulse into IP starts it. An .ic on
* the outputs would charge the converters' coupling capacitors and leave a slow duty offset.
Ikick 0 div_ip pulse(0 200u 100p 10p 10p 20p 1)

.options method=trap klu
.save v(ci2g) v(clk2g_fb) v(cq2g) v(cd2g) i(vconv)
.tran 1p @STOP@ 0 @MAX_STEP@

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @TABLE@ v(ci2g) v(clk2g_fb) v(cq2g) v(cd2g) i(vconv)
.endc
.end
