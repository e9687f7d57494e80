cmldiv2 at 4.0 GHz from the tank, each output loaded by two cml2cmos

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

.csparam fin={fin}

.control
set num_threads=1
tran 1p 16n 0 1p

* OUTPUT TIMING
let i_diff = v(ip) - v(in)
let q_diff = v(qp) - v(qn)
meas tran i_rise1 when i_diff=0 rise=1 td=12n
meas tran i_rise5 when i_diff=0 rise=5 td=12n
meas tran q_rise1 when q_diff=0 rise=1 td=12n
let out_period = (i_rise5 - i_rise1)/4
let lag = (q_rise1 - i_rise1)/out_period
let phase = (lag - floor(lag))*360

* LEVELS AND CURRENT
meas tran ip_high max v(ip) from=12n to=16n
meas tran ip_low min v(ip) from=12n to=16n
meas tran ip_mean avg v(ip) from=12n to=16n
meas tran qp_high max v(qp) from=12n to=16n
meas tran qp_low min v(qp) from=12n to=16n
meas tran qp_mean avg v(qp) from=12n to=16n
meas tran supply avg i(vdivider) from=12n to=16n

* CLOCK INPUT ADMITTANCE AT THE FUNDAMENTAL
* Sixteen input periods from 12 ns, so the cosine and sine terms are orthogonal.
let omega = 2*pi*fin
let v_cos = v(ckp)*cos(omega*time)
let v_sin = v(ckp)*sin(omega*time)
let i_cos = i(vsense)*cos(omega*time)
let i_sin = i(vsense)*sin(omega*time)
meas tran v_re integ v_cos from=12n to=16n
meas tran v_im integ v_sin from=12n to=16n
meas tran i_re integ i_cos from=12n to=16n
meas tran i_im integ i_sin from=12n to=16n
let v_phasor = v_re - j(v_im)
let i_phasor = i_re - j(i_im)
let admittance = i_phasor/v_phasor
let c_in = imag(admittance)/omega
let r_in = 1/real(admittance)

echo "RESULT fin_ghz         $&fin"
let out_ghz = 1e-9/out_period
echo "RESULT out_ghz         $&out_ghz"
echo "RESULT i_to_q_deg      $&phase"
let i_swing = ip_high - ip_low
let q_swing = qp_high - qp_low
echo "RESULT ip_swing_v      $&i_swing  mean $&ip_mean"
echo "RESULT qp_swing_v      $&q_swing  mean $&qp_mean"
let current_ma = -supply*1e3
echo "RESULT current_ma      $&current_ma"
let c_in_ff = c_in*1e15
echo "RESULT ckp_cin_ff      $&c_in_ff  parallel r $&r_in"
.endc
.end
