quad bench: quadcore, quaddet and clkcomp with the quadrature loop of the logic
.include "@HEADER@"
.include "@NETLIST@"
.include "@LEVELS@/quadcore.spice"
.include "@STDCELLS@"

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias

* TANK, 100 ohm per side
Vtankp tankp 0 sin(@TANK_CM@ @AMPLITUDE@ @FIN@ 0 0 0)
Vtankn tankn 0 sin(@TANK_CM@ @AMPLITUDE@ @FIN@ 0 0 180)
Rtankp tankp ckp 100
Rtankn tankn ckn 100

* DIVIDER, CONVERTERS AND INTERPOLATORS
Xqc vdd 0 ckp ckn nbias vck nflat pflat qs4 qs3 qs2 qs1 qs0 qload clk_i clk_q clk2g_fb quadcore

* NEXT STAGES
* lane clock spines, estimated as 200 fF plus one clkbuf_8 input, and the feedback divider
Cspine_i clk_i 0 200f
Xspine_i clk_i 0 0 vdd vdd spine_i sky130_fd_sc_hd__clkbuf_8
Cbranch_i spine_i 0 20f
Cspine_q clk_q 0 200f
Xspine_q clk_q 0 0 vdd vdd spine_q sky130_fd_sc_hd__clkbuf_8
Cbranch_q spine_q 0 20f
Xfbdiv vdd 0 clk2g_fb fb tspcdiv16
@WIRES@
@SKEW_LOAD@

* DETECTOR AND COMPARATOR
Xqd vdd 0 clk_i clk_q avgp avgn quaddet
Xcmp vdd 0 avgp avgn strobe_q q_sign clkcomp

* LOGIC
* clk_sys of 6 ns gives the 12 ns strobe. The logic's outputs reach the analog pins through two kit
* inverters for the strobe and through 1 kohm for the static code and load.
Vclk clk_src 0 pulse(0 {vdd} @CLK_DELAY@ @CLK_EDGE@ @CLK_EDGE@ @CLK_HIGH@ @CLK_PERIOD@)
Vrst rst_src 0 pwl(0 0 @RESET_END@ 0 {@RESET_END@ + 100p} {vdd})
Aadc [clk_src rst_src q_sign] [d_clk d_rst d_sign] adc
.model adc adc_bridge(in_low=@HALF@ in_high=@HALF@ rise_delay=1p fall_delay=1p)
Alogic [d_clk d_rst d_sign] [d_strobe d_q4 d_q3 d_q2 d_q1 d_q0 d_load d_settled d_done d_gave_up] logic
.model logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1p
Adac [d_strobe d_q4 d_q3 d_q2 d_q1 d_q0 d_load d_settled d_done d_gave_up]
+ [strobe_src qs4_src qs3_src qs2_src qs1_src qs0_src qload_src settled done gave_up] dac
.model dac dac_bridge(out_low=0 out_high=@VDD@ out_undef=@HALF@ t_rise=100p t_fall=100p)
Xstrobe_n1 strobe_b strobe_src 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Xstrobe_p1 strobe_b strobe_src vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
Xstrobe_n2 strobe_q strobe_b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Xstrobe_p2 strobe_q strobe_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
Rqs4 qs4_src qs4 1k
Rqs3 qs3_src qs3 1k
Rqs2 qs2_src qs2 1k
Rqs1 qs1_src qs1 1k
Rqs0 qs0_src qs0 1k
Rqload qload_src qload 1k
Cqs4 qs4 0 5f
Cqs3 qs3 0 5f
Cqs2 qs2 0 5f
Cqs1 qs1 0 5f
Cqs0 qs0 0 5f
Cqload qload 0 5f

* START STATE
* Both capture registers hold a wrong code at the operating point. Both poles of each detector
* average start at mid-supply, because the operating point leaves the gate outputs at the rails and
* the slow mode of the ladder would then take about 50 ns to forget it.
.ic v(avgp)=@HALF@ v(avgn)=@HALF@ v(xqd.xor_mid)=@HALF@ v(xqd.xnor_mid)=@HALF@
@REGISTERS@

* The charge tolerance leaves the step to the 10 ps limit, about 50 points a period of the outputs.
.options method=trap klu reltol=@RELTOL@ chgtol=@CHGTOL@
.save v(clk_i) v(clk_q) v(avgp) v(avgn) v(strobe_q) v(q_sign) v(qs4) v(qs3) v(qs2) v(qs1) v(qs0) v(qload) v(settled) v(done) v(gave_up)
.tran 1p @STOP@ 0 @MAX_STEP@

.control
* The run ends when the loop has settled and its held code is in both units, or when the wrapper
* gives up. The threshold sits above the bridge's unknown level, so an unknown output cannot end
* the run.
stop when v(done) > @SETTLED_LEVEL@
stop when v(gave_up) > @SETTLED_LEVEL@
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @TABLE@ v(clk_i) v(clk_q) v(avgp) v(avgn) v(strobe_q) v(q_sign) v(qs4) v(qs3) v(qs2) v(qs1) v(qs0) v(qload) v(settled) v(gave_up)
.endc
.end
