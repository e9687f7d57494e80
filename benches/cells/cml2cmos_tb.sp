cml2cmos duty, delay and edges, four converters driven by cmldiv2 at 4.0 GHz

.include build/corner/tt.spice
.include build/spice/cmldiv2.spice
.include build/spice/cml2cmos.spice
.option method=trap

.param fin=4e9 amp=0.5 tank_cm=0.6 ck_ratio=0.611

* SUPPLIES
Vsupply vdd 0 {vdd}
Vdivider vdd_div 0 {vdd}
Vconverter vdd_conv 0 {vdd}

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

* CONVERTERS UNDER TEST
Xpath_i vdd_conv 0 ip in nbias clk_i cml2cmos
Xpath_fb vdd_conv 0 ip in nbias clk_fb cml2cmos
Xpath_q vdd_conv 0 qp qn nbias clk_q cml2cmos
Xdummy_q vdd_conv 0 qp qn nbias clk_qd cml2cmos

* NEXT STAGE ESTIMATE
* 10 fF and the interpolator's 2/1 input inverter on every output; the conv bench has the real loads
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

.csparam fin={fin} supply_v={vdd}

.control
set num_threads=1
tran 1p 16n 0 1p
let half = supply_v/2
let i_diff = v(ip) - v(in)
let q_diff = v(qp) - v(qn)

* DUTY CYCLE OF THE FOURTH PERIOD AFTER 12 NS
meas tran in_rise when i_diff=0 rise=1 td=12n
meas tran in_fall when i_diff=0 fall=1 td=$&in_rise
meas tran out_rise1 when v(clk_i)=$&half rise=1 td=$&in_rise
meas tran out_rise5 when v(clk_i)=$&half rise=5 td=$&in_rise
meas tran out_fall4 when v(clk_i)=$&half fall=4 td=$&out_rise1
let out_period = (out_rise5 - out_rise1)/4
let duty_i = (out_fall4 - out_rise1 - 3*out_period)/out_period*100
meas tran q_rise1 when v(clk_q)=$&half rise=1 td=12n
meas tran q_rise5 when v(clk_q)=$&half rise=5 td=12n
meas tran q_fall4 when v(clk_q)=$&half fall=4 td=$&q_rise1
let duty_q = (q_fall4 - q_rise1 - 3*(q_rise5 - q_rise1)/4)/((q_rise5 - q_rise1)/4)*100

* DELAY FROM THE DIVIDER CROSSING
let delay_rise = out_rise1 - in_rise
meas tran out_fall_next when v(clk_i)=$&half fall=1 td=$&in_fall
let delay_fall = out_fall_next - in_fall

* EDGES, 20 TO 80 PERCENT
let low_level = 0.2*supply_v
let high_level = 0.8*supply_v
meas tran edge_low when v(clk_i)=$&low_level rise=1 td=$&in_rise
meas tran edge_high when v(clk_i)=$&high_level rise=1 td=$&in_rise
meas tran drop_high when v(clk_i)=$&high_level fall=1 td=$&in_fall
meas tran drop_low when v(clk_i)=$&low_level fall=1 td=$&in_fall
let rise_time = edge_high - edge_low
let fall_time = drop_low - drop_high

* CURRENT OF THE FOUR CONVERTERS
meas tran supply avg i(vconverter) from=12n to=16n
let current_ma = -supply*1e3/4
let power_mw = -supply*supply_v*1e3

echo "RESULT duty_i_pct        $&duty_i"
echo "RESULT duty_q_pct        $&duty_q"
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
echo "RESULT delay_rise_ps     $&delay_rise_ps"
echo "RESULT delay_fall_ps     $&delay_fall_ps"
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12
echo "RESULT rise_20_80_ps     $&rise_ps"
echo "RESULT fall_80_20_ps     $&fall_ps"
echo "RESULT current_each_ma   $&current_ma"
echo "RESULT power_four_mw     $&power_mw"
.endc
.end
