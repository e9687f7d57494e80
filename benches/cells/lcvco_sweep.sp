lcvco control-voltage sweep of the band nearest 4.0 GHz and its two neighbours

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
Vctrl vctrl_source 0 0.8
Rctrl vctrl_source vctrl 1k
Cctrl vctrl 0 2.5p

* BAND BITS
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
Xvco vdd 0 vctrl b4 b3 b2 b1 b0 itail_ref outp outn ct lcvco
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

.control
set num_threads=1
let level = @vsupply[dc]

* Code 14 is the band nearest 4.0 GHz at VCTRL 0.8 V at tt. Each point ends with destroy all,
* so a failed measure cannot pass on the previous point's value.
foreach code 13 14 15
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
  foreach control 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35
    alter vctrl dc=$control
    tran 4p 16n 0 4p
    let v_diff = v(outp) - v(outn)
    meas tran t_first when v_diff=0 rise=1 td=12n
    meas tran t_last when v_diff=0 rise=13 td=12n
    meas tran diff_peak max v_diff from=12n to=16n
    let f_ghz = 12e-9/(t_last - t_first)
    echo "RESULT code $code vctrl $control f_ghz $&f_ghz diff_peak_v $&diff_peak"
    destroy all
  end
end
rusage cputime
.endc
.end
