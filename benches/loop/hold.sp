whole chip on transistors around the lock point
.include "@HEADER@"
.include "@NETLIST@"
.include "@LEVELS@/quadcore.spice"
.include "@LEVELS@/easyquad_analog.spice"
.include "@STDCELLS@"

* SUPPLIES: the lane loads have their own, kept out of the IP's power
Vdd vdd 0 {vdd}
Vlane vlane 0 {vdd}

Xdut vdd 0 ref pd en preset b4 b3 b2 b1 b0 qs4 qs3 qs2 qs1 qs0 qload strobe_q strobe_w
+ clk_i clk_q clk_sys fb q_sign v_hi v_lo easyquad_analog

* STATIC LOGIC OUTPUTS: the fitted band, Q code 16, no power-down, preset or load
Vpd pds 0 0
Vpreset presets 0 0
Vqload qloads 0 0
Vb4 b4s 0 @B4@
Vb3 b3s 0 @B3@
Vb2 b2s 0 @B2@
Vb1 b1s 0 @B1@
Vb0 b0s 0 @B0@
Vqs4 qs4s 0 {vdd}
Vqs3 qs3s 0 0
Vqs2 qs2s 0 0
Vqs1 qs1s 0 0
Vqs0 qs0s 0 0
Rpd pds pd 1k
Rpreset presets preset 1k
Rqload qloads qload 1k
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k
Rqs4 qs4s qs4 1k
Rqs3 qs3s qs3 1k
Rqs2 qs2s qs2 1k
Rqs1 qs1s qs1 1k
Rqs0 qs0s qs0 1k

* LOGIC CLOCKS AND PUMP ENABLE: quadrature strobe every 12 ns, window strobe once a microsecond
Vstrobe_q strobe_qs 0 @STROBE_Q@
Vstrobe_w strobe_ws 0 @STROBE_W@
Vens ens 0 @EN@
Rstrobe_q strobe_qs strobe_q 1k
Rstrobe_w strobe_ws strobe_w 1k
Ren ens en 1k

* REFERENCE, 100 ps edges through 50 ohm
@REFERENCE@

* LANE CLOCK SPINE LOADS: 200 fF and a kit clkbuf_8 each
Cspine_i clk_i 0 200f
Xspine_i clk_i 0 0 vlane vlane spine_i sky130_fd_sc_hd__clkbuf_8
Cspine_q clk_q 0 200f
Xspine_q clk_q 0 0 vlane vlane spine_q sky130_fd_sc_hd__clkbuf_8
* logic inputs, estimates
Cclk_sys clk_sys 0 20f
Cq_sign q_sign 0 5f
Cv_hi v_hi 0 5f
Cv_lo v_lo 0 5f

* INITIAL STATE
@INITIAL@
.options method=trap klu
@SAVES@

.control
@ALTERS@
@OPTRAN@
tran 5p @T_STOP@ 0 5p @UIC@
@SNAPSHOT@
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ @VECTORS@
.endc
.end
