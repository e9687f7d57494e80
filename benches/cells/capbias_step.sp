interpolator unit on a bias referenced to the unit capacitor: delay of a few codes
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

* SUPPLIES: the unit under test and the bias cell have their own for the power figures
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vbias vbias 0 {vdd}

* CLOCK, 30 ps edges behind 300 ohm
Vclk clksrc 0 pulse(0 {vdd} @CLOCK_DELAY@ 30p 30p 220p @PERIOD@)
Rclk clksrc clkin 300

* REF, 125 MHz and in phase with the lane clock as in lock, 100 ps edges behind 300 ohm
Vref refsrc 0 pulse(0 {vdd} @CLOCK_DELAY@ 100p 100p 3.9n 8n)
Rref refsrc ref 300

* BIAS
@BIAS@

* I unit's load on the bias gates: its five starve pairs and clamp bias mirror, held static
Xi_starve_n 0 nflat 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=270 nf=27 m=5
Xi_starve_p vdd pflat vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=770 nf=77 m=5
Xi_bleed vdd pflat vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 m=1

* CODE AND LOAD, CMOS levels with 50 ps edges behind 1 kohm
@CONTROL@

* UNIT UNDER TEST
Xpi vdut 0 clkin s4 s3 s2 s1 s0 load clkout nflat pflat phaseinterp

* LANE CLOCK SPINE, estimated as 200 fF plus one clkbuf_8 input
Cspine clkout 0 200f
Xspine clkout 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_8
Cbranch spine 0 20f

.options method=trap klu
.save v(clkin) v(clkout) i(vdut) i(vbias) v(nflat) v(pflat)
.tran 1p @STOP@ 0 @MAX_STEP@

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @TABLE@ v(clkin) v(clkout) v(nflat) v(pflat) i(vdut) i(vbias)
.endc
.end
