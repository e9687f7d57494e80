cmldiv2 divide range and small drive, each output loaded by two cml2cmos

.include build/corner/tt.spice
.include build/spice/cmldiv2.spice
.include build/spice/cml2cmos.spice
.option method=trap

.param fin=4e9 amp=0.5 tank_cm=0.6 ck_ratio=0.611

* SUPPLIES
Vsupply vdd 0 {vdd}
Vdivider vdd_div 0 {vdd}

* CGM_BIAS STAND-IN
Ibias vdd nbias 40u
Xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vck vck_source 0 {ck_ratio*vdd}
Rck vck_source vck 10k
Cck vck 0 2p

* TANK DRIVE, 100 OHM PER SIDE
Vtankp tankp 0 sin({tank_cm} {amp} {fin} 0 0 0)
Vtankn tankn 0 sin({tank_cm} {amp} {fin} 0 0 180)
Rtankp tankp sensep 100
Rtankn tankn ckn 100
Vsense sensep ckp 0

Xdiv vdd_div 0 ckp ckn nbias ip in qp qn vck cmldiv2

* CONVERTER LOADS
Xpath_i vdd 0 ip in nbias clk_i cml2cmos
Xpath_fb vdd 0 ip in nbias clk_fb cml2cmos
Xpath_q vdd 0 qp qn nbias clk_q cml2cmos
Xdummy_q vdd 0 qp qn nbias clk_qd cml2cmos

* NEXT STAGE ESTIMATE
* 10 fF plus a pfet 2 / nfet 1 inverter, until the interpolator and TSPC inputs exist
.subckt next_estimate vdd in
Cwire in 0 10f
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
Xload_i vdd clk_i next_estimate
Xload_fb vdd clk_fb next_estimate
Xload_q vdd clk_q next_estimate
Xload_qd vdd clk_qd next_estimate

* START KICK
* The loop sits at its symmetric operating point, so a short pulse into IP starts it. An .ic on the
* outputs would charge the converters' coupling capacitors and leave a slow offset in the duty.
Ikick 0 ip pulse(0 200u 100p 20p 20p 50p 1)

.control
set num_threads=1
* a point divides when I and Q both run at half the input within 1 % and I swings 0.5 V differential
let tolerance = 0.01

* FREQUENCY SWEEP AT TWO DRIVE LEVELS
* The tank sources are altered in place, so the models are loaded once.
foreach amp 0.5 0.3
  foreach fghz 0.2 0.3 0.4 0.5 0.7 1 2 4 6 8 10 12 14
    let f = $fghz*1e9
    let tperiod = 1/f
    alter @vtankp[sin] = [ 0.6 $amp $&f 0 0 0 ]
    alter @vtankn[sin] = [ 0.6 $amp $&f 0 0 180 ]
    let tstep = tperiod/100
    let tstop = 48*tperiod
    let tfrom = 32*tperiod
    tran $&tstep $&tstop 0 $&tstep
    let i_diff = v(ip) - v(in)
    let q_diff = v(qp) - v(qn)

    * A crossing that is never found keeps these values, so the point reads as failed.
    let r1 = 0
    let r5 = 0
    let q1 = 0
    let q5 = 0
    meas tran r1 when i_diff=0 rise=1 td=$&tfrom
    meas tran r5 when i_diff=0 rise=5 td=$&tfrom
    meas tran q1 when q_diff=0 rise=1 td=$&tfrom
    meas tran q5 when q_diff=0 rise=5 td=$&tfrom
    meas tran i_top max i_diff from=$&tfrom to=$&tstop
    meas tran i_bottom min i_diff from=$&tfrom to=$&tstop

    let ratio_i = (r5 - r1)/4/tperiod
    let ratio_q = (q5 - q1)/4/tperiod
    let swing = i_top - i_bottom
    let pass = (abs(ratio_i/2 - 1) lt tolerance)*(abs(ratio_q/2 - 1) lt tolerance)*(swing gt 0.5)
    echo "RESULT amp $amp fin_ghz $fghz ratio_i $&ratio_i ratio_q $&ratio_q diff_pp $&swing divides $&pass"
    destroy all
  end
end
.endc
.end
