phase interpolator update bench
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

* SUPPLY AND FLAT BIAS
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
* cgm_bias stands in as two diodes fed with the flat 20 uA, which follows VDD
Inflat vdd nflat {20u*vdd/1.8}
Xnflat nflat nflat 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
Ipflat pflat 0 {20u*vdd/1.8}
Xpflat pflat pflat vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 m=1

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
wrdata @TABLE@ v(clkin) v(clkout)
meas tran idut avg i(vdut) from=@POWER_FROM@ to=@POWER_TO@
.endc
.end
