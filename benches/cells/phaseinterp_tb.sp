phaseinterp design bench: code table and power at tt, 2 GHz CMOS clock in, lane clock spine load
.include build/corner/tt.spice
.include build/spice/phaseinterp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND FLAT BIAS
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
* cgm_bias stands in as two diodes fed with the flat 20 uA
Inflat vdd nflat {20u*vdd/1.8}
Xnflat nflat nflat 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
Ipflat pflat 0 {20u*vdd/1.8}
Xpflat pflat pflat vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 m=1

* CLOCK, 30 ps edges behind 300 ohm
Vclk clksrc 0 pulse(0 {vdd} 200p 30p 30p 220p 500p)
Rclk clksrc clkin 300

* CODE AND LOAD, one code every five cycles
Vs4 s4src 0 pwl(0.000p 0 15815.000p 0 15865.000p {vdd})
Rs4 s4src s4 1k
Vs3 s3src 0 pwl(0.000p 0 10815.000p 0 10865.000p {vdd} 15815.000p {vdd} 15865.000p 0 18315.000p 0 18365.000p {vdd})
Rs3 s3src s3 1k
Vs2 s2src 0 pwl(0.000p 0 8315.000p 0 8365.000p {vdd} 10815.000p {vdd} 10865.000p 0 13315.000p 0 13365.000p {vdd} 15815.000p {vdd} 15865.000p 0 18315.000p 0 18365.000p {vdd})
Rs2 s2src s2 1k
Vs1 s1src 0 pwl(0.000p 0 5815.000p 0 5865.000p {vdd} 8315.000p {vdd} 8365.000p 0 13315.000p 0 13365.000p {vdd} 15815.000p {vdd} 15865.000p 0 18315.000p 0 18365.000p {vdd})
Rs1 s1src s1 1k
Vs0 s0src 0 pwl(0.000p 0 3315.000p 0 3365.000p {vdd} 5815.000p {vdd} 5865.000p 0 13315.000p 0 13365.000p {vdd} 15815.000p {vdd} 15865.000p 0 18315.000p 0 18365.000p {vdd})
Rs0 s0src s0 1k
Vload loadsrc 0 pwl(0.000p 0 1215.000p 0 1265.000p {vdd} 3715.000p {vdd} 3765.000p 0 6215.000p 0 6265.000p {vdd} 8715.000p {vdd} 8765.000p 0 11215.000p 0 11265.000p {vdd} 13715.000p {vdd} 13765.000p 0 16215.000p 0 16265.000p {vdd} 18715.000p {vdd} 18765.000p 0)
Rload loadsrc load 1k

Xpi vdut 0 clkin s4 s3 s2 s1 s0 load clkout nflat pflat phaseinterp

* LANE CLOCK SPINE, estimated as 200 fF plus one clkbuf_8 input
Cspine clkout 0 200f
Xspine clkout 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_8
Cbranch spine 0 20f

* DELAY OF EACH CODE, six cycles after its LOAD toggle
.meas tran rise0 trig v(clkin) val='vdd/2' rise=9 targ v(clkout) val='vdd/2' rise=9
.meas tran fall0 trig v(clkin) val='vdd/2' fall=8 targ v(clkout) val='vdd/2' fall=8
.meas tran rise1 trig v(clkin) val='vdd/2' rise=14 targ v(clkout) val='vdd/2' rise=14
.meas tran fall1 trig v(clkin) val='vdd/2' fall=13 targ v(clkout) val='vdd/2' fall=13
.meas tran rise2 trig v(clkin) val='vdd/2' rise=19 targ v(clkout) val='vdd/2' rise=19
.meas tran fall2 trig v(clkin) val='vdd/2' fall=18 targ v(clkout) val='vdd/2' fall=18
.meas tran rise4 trig v(clkin) val='vdd/2' rise=24 targ v(clkout) val='vdd/2' rise=24
.meas tran fall4 trig v(clkin) val='vdd/2' fall=23 targ v(clkout) val='vdd/2' fall=23
.meas tran rise8 trig v(clkin) val='vdd/2' rise=29 targ v(clkout) val='vdd/2' rise=29
.meas tran fall8 trig v(clkin) val='vdd/2' fall=28 targ v(clkout) val='vdd/2' fall=28
.meas tran rise15 trig v(clkin) val='vdd/2' rise=34 targ v(clkout) val='vdd/2' rise=34
.meas tran fall15 trig v(clkin) val='vdd/2' fall=33 targ v(clkout) val='vdd/2' fall=33
.meas tran rise16 trig v(clkin) val='vdd/2' rise=39 targ v(clkout) val='vdd/2' rise=39
.meas tran fall16 trig v(clkin) val='vdd/2' fall=38 targ v(clkout) val='vdd/2' fall=38
.meas tran rise31 trig v(clkin) val='vdd/2' rise=44 targ v(clkout) val='vdd/2' rise=44
.meas tran fall31 trig v(clkin) val='vdd/2' fall=43 targ v(clkout) val='vdd/2' fall=43
.meas tran bit0 param='(rise1-rise0)*1e12'
.meas tran bit1 param='(rise2-rise0)*1e12'
.meas tran bit2 param='(rise4-rise0)*1e12'
.meas tran bit3 param='(rise8-rise0)*1e12'
.meas tran bit4 param='(rise16-rise0)*1e12'
.meas tran carry param='(rise16-rise15)*1e12'
.meas tran span param='(rise31-rise0)*1e12'
.meas tran span_fall param='(fall31-fall0)*1e12'
.meas tran delay16 param='rise16*1e12'
.meas tran idut avg i(vdut) from=3.715n to=22.715n
.meas tran power_mw param='-idut*vdd*1e3'

.options method=trap klu
.save v(clkin) v(clkout) i(vdut)
.tran 1p 22.715n 0 5p
.end
