ten reference cycles with every analog block as transistors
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

* LOGIC OUTPUTS, held at the fitted band and code 16
Vpd pd 0 0
Vpreset preset 0 0
Vqload qload 0 0
Vstrobe_q strobe_q 0 0
Vstrobe_w strobe_w 0 0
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
Vqs4 qs4 0 {vdd}
Vqs3 qs3 0 0
Vqs2 qs2 0 0
Vqs1 qs1 0 0
Vqs0 qs0 0 0
* pump enable, low while the first feedback edge is found
Vens ens 0 pwl(0 0 @T_EN@ 0 '@T_EN@+100p' {vdd})
Ren ens en 1k

* REFERENCE, 125 MHz with 100 ps edges
Vref refs 0 pulse(0 {vdd} @T_REF0@ 100p 100p 3.9n 8n)
Rref refs ref 50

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

* WARM START: control voltage at the fitted lock point and the tank ringing. Where Newton finds no
* operating point with the .ic, the node sets come from the solution that ngspice found without it.
@NODESETS@
.ic @ICS@
.options method=trap
.save @SAVES@

.control
tran 5p @T_STOP@ 0 5p
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ @VECTORS@
.endc
.end
