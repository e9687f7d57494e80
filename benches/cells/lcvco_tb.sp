lcvco at five bank codes and both ends of VCTRL, start-up loop gain in code 31, VCTRL capacitance

.include build/corner/tt.spice
.include build/spice/lcvco.spice
.include build/spice/coil_pi.spice
.include build/spice/cmldiv2.spice
.option method=trap

* SUPPLIES
Vsupply vdd 0 {vdd}
Vdivider vdd_div 0 {vdd}

* CGM_BIAS STAND-IN
Itail itail_ref 0 100u
Ibias vdd_div nbias 40u
Xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vck vck_source 0 {0.611*vdd}
Rck vck_source vck 10k
Cck vck 0 2p

* CONTROL VOLTAGE
* 1 kohm and the filter's C2 stand in for the pump and filter. Vsense reads the current into the well.
Vctrl vctrl_source 0 dc 0.8 ac 0
Rctrl vctrl_source vctrl 1k
Cctrl vctrl 0 2.5p
Vsense vctrl vctrl_pin 0

* BAND BITS, CMOS LEVELS FROM THE LOGIC
Vb4 b4_source 0 0
Vb3 b3_source 0 0
Vb2 b2_source 0 0
Vb1 b1_source 0 0
Vb0 b0_source 0 0
Rb4 b4_source b4 1k
Rb3 b3_source b3 1k
Rb2 b2_source b2 1k
Rb1 b1_source b1 1k
Rb0 b0_source b0 1k

* OSCILLATOR AND COIL
Xvco vdd 0 vctrl_pin b4 b3 b2 b1 b0 itail_ref outp outn ct lcvco
Xcoil outp outn ct 0 coil_pi

* DIVIDER LOAD
* Each divider output drives two cml2cmos inputs, estimated as 20 fF.
Xdiv vdd_div 0 outp outn nbias ip in qp qn vck cmldiv2
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f

* START KICK
Ikick outp outn pulse(0 200u 50p 20p 20p 100p 1)

* SMALL-SIGNAL PROBE
Iprobe outn outp dc 0 ac 0

.control
set num_threads=1
let level = @vsupply[dc]
set high = $&level

* START-UP LOOP GAIN, CODE 31, VCTRL 0.8 V
alter vb4 dc=$high
alter vb3 dc=$high
alter vb2 dc=$high
alter vb1 dc=$high
alter vb0 dc=$high
op
let gm = @m.xvco.xmpairp.msky130_fd_pr__nfet_01v8[gm]
let vgs = v(outn) - v(xvco.pairsrc)
let vth = @m.xvco.xmpairp.msky130_fd_pr__nfet_01v8[vth]
set gm_pair = $&gm
let gm_ms = gm*1e3
let tail_vsd = v(vdd) - v(ct)
echo "RESULT pair_gm_ms $&gm_ms vgs $&vgs vth $&vth"
echo "RESULT dc_tank_v $&v(outp) pair_source_v $&v(xvco.pairsrc) tail_vsd $&tail_vsd itail_ref_v $&v(itail_ref)"
* At the zero-phase frequency Re(Y) is 1/Rp - gm/2, so Rp follows from the pair's own gm.
alter iprobe ac=1
ac lin 801 3.0e9 4.6e9
let y_tank = 1/(v(outp) - v(outn))
let y_imag = imag(y_tank)
let y_real = real(y_tank)
meas ac f_small when y_imag=0
meas ac g_net find y_real at=f_small
let rp = 1/(g_net + $gm_pair/2)
let loop_gain = $gm_pair*rp/2
echo "RESULT code31_loop_gain $&loop_gain rp_ohm $&rp at $&f_small"
destroy all

* VCTRL CAPACITANCE, CODE 16, VCTRL 0.8 V
alter iprobe ac=0
alter vctrl ac=1
alter vb3 dc=0
alter vb2 dc=0
alter vb1 dc=0
alter vb0 dc=0
ac lin 1 1e6 1e6
let c_ctrl = 1e15*imag(i(vsense))/(2*pi*1e6*real(v(vctrl)))
echo "RESULT vctrl_cap_ff $&c_ctrl"
alter vctrl ac=0
destroy all

* BANDS AT BOTH ENDS OF VCTRL
* Each point ends with destroy all, so a failed measure cannot pass on the previous point's value.
foreach code 0 8 16 24 31
  let c = $code
  let v4 = level*floor(c/16)
  let v3 = level*(floor(c/8) - 2*floor(c/16))
  let v2 = level*(floor(c/4) - 2*floor(c/8))
  let v1 = level*(floor(c/2) - 2*floor(c/4))
  let v0 = level*(c - 2*floor(c/2))
  alter vb4 dc=$&v4
  alter vb3 dc=$&v3
  alter vb2 dc=$&v2
  alter vb1 dc=$&v1
  alter vb0 dc=$&v0
  foreach control 0.35 0.8 1.35
    alter vctrl dc=$control
    tran 4p 16n 0 4p
    let v_diff = v(outp) - v(outn)
    meas tran t_first when v_diff=0 rise=1 td=12n
    meas tran t_last when v_diff=0 rise=13 td=12n
    meas tran diff_peak max v_diff from=12n to=16n
    meas tran outp_high max v(outp) from=12n to=16n
    meas tran outp_low min v(outp) from=12n to=16n
    meas tran supply avg i(vsupply) from=12n to=16n
    meas tran i_first when v(ip)=v(in) rise=1 td=12n
    meas tran i_last when v(ip)=v(in) rise=5 td=12n
    let f_ghz = 12e-9/(t_last - t_first)
    let i_ma = -supply*1e3
    let ratio = (i_last - i_first)/(t_last - t_first)*3
    echo "RESULT code $code vctrl $control f_ghz $&f_ghz diff_peak_v $&diff_peak outp $&outp_low $&outp_high vdd_ma $&i_ma divide $&ratio"
    destroy all
  end
end
rusage cputime
.endc
.end
