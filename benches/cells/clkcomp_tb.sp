clkcomp design bench: resolution time at 1 mV, kickback and power over the input common mode

.include build/corner/tt.spice
.include build/spice/clkcomp.spice

.param period=16n
.param cm=0.9
.param vdiff=1m
.param rsource=1k
.option method=trap
.csparam vsup={vdd}
.csparam period={period}
.csparam rsource={rsource}

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* STROBE
* A kit inverter stands in for the logic output that drives CLK.
Vstrobe src 0 pulse({vdd} 0 4n 100p 100p {period/2-100p} {period})
Xlp clk src vlogic vlogic sky130_fd_pr__pfet_01v8 W=2 L=0.15
Xln clk src 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

* INPUTS
* The sign of the 1 mV input flips in the middle of every reset phase, so OUT must toggle on
* every strobe. Each input has its own 1 kohm source resistance.
Vinp srcp 0 pulse({cm+vdiff/2} {cm-vdiff/2} {period} 200p 200p {period-200p} {2*period})
Vinn srcn 0 pulse({cm-vdiff/2} {cm+vdiff/2} {period} 200p 200p {period-200p} {2*period})
Rinp srcp inp {rsource}
Rinn srcn inn {rsource}

* DEVICE UNDER TEST
Xdut vdd 0 inp inn clk out clkcomp

* LOAD
* Estimate of one logic input and its wire.
Cout out 0 5f

.tran 5p 84n

.control
let vh = vsup/2
foreach level 0.45 0.6 0.9 1.1 1.3
  alterparam cm=$level
  reset
  run

  * strobe 3 decides +1 mV and strobe 4 decides -1 mV
  meas tran strobe3 when v(clk)=vh rise=3
  meas tran strobe4 when v(clk)=vh rise=4
  meas tran strobe5 when v(clk)=vh rise=5
  let read = strobe4 - 1n
  meas tran sample3 find v(out) at=$&read
  let read = strobe5 - 1n
  meas tran sample4 find v(out) at=$&read
  meas tran out3 when v(out)=vh rise=1 from=$&strobe3
  meas tran out4 when v(out)=vh fall=1 from=$&strobe4
  let resolve_up = out3 - strobe3
  let resolve_down = out4 - strobe4

  * kickback into INP over the evaluation edge and over the reset edge
  let kick_from = strobe3 - 200p
  let kick_to = strobe3 + 4n
  let reset_to = strobe3 + 12n
  let iinp = (v(srcp) - v(inp))/rsource
  let iinn = (v(srcn) - v(inn))/rsource
  let idiff = iinp - iinn
  meas tran kick_eval integ iinp from=$&kick_from to=$&kick_to
  meas tran kick_reset integ iinp from=$&kick_to to=$&reset_to
  meas tran kick_diff integ idiff from=$&kick_from to=$&kick_to

  meas tran idd avg i(vdd) from=$&strobe3 to=83n
  let power = -idd*vsup
  echo "cm $level: out after +1 mV $&sample3, after -1 mV $&sample4, clk to out $&resolve_up $&resolve_down s"
  echo "cm $level: kickback into INP $&kick_eval C on evaluation, $&kick_reset C on reset, INP-INN $&kick_diff C, power $&power W"
  destroy all
end
.endc
.end
