phase interpolator update bench
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

* SUPPLIES: the unit under test has its own for the power figure
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* FLAT BIAS, from cgm_bias as in quadcore
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias

* I unit's load on the flat gates: its five starve pairs and clamp bias mirror, held static
Xi_starve_n 0 nflat 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=270 nf=27 m=5
Xi_starve_p vdd pflat vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=770 nf=77 m=5
Xi_bleed vdd pflat vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 m=1

* CLOCK, 30 ps edges behind 300 ohm
Vclk clksrc 0 pulse(0 {vdd} @CLOCK_DELAY@ 30p 30p 220p @PERIOD@)
Rclk clksrc clkin 300

* CODE AND LOAD, CMOS levels with 50 ps edges behind 1 kohm
@CONTROL@

* UNIT UNDER TEST
Xpi vdut 0 clkin s4 s3 s2 s1 s0 load clkout nflat pflat phaseinterp

* LANE CLOCK SPINE, estimated as 200 fF plus one clkbuf_8 input
Cspine clkout 0 200f
Xspine clkout 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_8
Cbranch spine 0 20f

.options method=trap klu
.save v(clkin) v(clkout) i(vdut)
.tran 1p @STOP@ 0 @MAX_STEP@

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @TABLE@ v(clkin) v(clkout) i(vdut)
.endc
.end
