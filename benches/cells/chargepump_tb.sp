chargepump static currents, dummy buffer tracking and response, enable leakage, supply current

.include build/corner/tt.spice
.include build/spice/chargepump.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref icp_ref 0 15u

* STATIC SWITCH STATES, EN AND CONTROL VOLTAGE
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vc vctrl 0 dc 0.8 ac 1

xcp vdd 0 up upb dn dnb icp_ref en vctrl vbuf chargepump
* estimate of the two window comparator inputs
cwin vbuf 0 40f

.control
set num_threads=1
let vhigh = 1.8
op
let vhigh = v(vdd)
let idd_q = -i(vdd)*1e6
set vh = "$&vhigh"
echo "supply current, both sources parked in the dummy branch: $&idd_q uA"

* UP ON
alter vup dc = $vh
alter vupb dc = 0
dc vc 0.3 1.4 0.01
let iup = i(vc)*1e6
let err_up = (v(vbuf)-v(vctrl))*1e3
echo "UP on: VCTRL  Icp_up_uA  VBUF-VCTRL_mV"
foreach vx 0.35 0.55 0.80 1.05 1.35
  meas dc i1 find iup at=$vx
  meas dc e1 find err_up at=$vx
  echo "  $vx  $&i1  $&e1"
end

* DN ON
alter vup dc = 0
alter vupb dc = $vh
alter vdn dc = $vh
alter vdnb dc = 0
dc vc 0.3 1.4 0.01
let idn = -i(vc)*1e6
let err_dn = (v(vbuf)-v(vctrl))*1e3
echo "DN on: VCTRL  Icp_dn_uA  VBUF-VCTRL_mV"
foreach vx 0.35 0.55 0.80 1.05 1.35
  meas dc i2 find idn at=$vx
  meas dc e2 find err_dn at=$vx
  echo "  $vx  $&i2  $&e2"
end

* BOTH ON
alter vup dc = $vh
alter vupb dc = 0
dc vc 0.3 1.4 0.01
let inet = i(vc)*1e6
echo "both on: VCTRL  net_uA"
foreach vx 0.35 0.55 0.80 1.05 1.35
  meas dc i3 find inet at=$vx
  echo "  $vx  $&i3"
end

* ENABLE LOW
alter ven dc = 0
dc vc 0.3 1.4 0.01
let ileak = i(vc)*1e12
let err_off = (v(vbuf)-v(vctrl))*1e3
echo "EN low, both switches on: VCTRL  leakage_pA  VBUF-VCTRL_mV"
foreach vx 0.35 0.80 1.35
  meas dc i4 find ileak at=$vx
  meas dc e4 find err_off at=$vx
  echo "  $vx  $&i4  $&e4"
end
alter vc dc = 0.8
op
let idd_off = -i(vdd)*1e6
echo "supply current with EN low: $&idd_off uA"

* BUFFER SMALL-SIGNAL RESPONSE
alter ven dc = $vh
alter vup dc = 0
alter vupb dc = $vh
alter vdn dc = 0
alter vdnb dc = $vh
echo "buffer VBUF/VCTRL: VCTRL  f3dB_MHz  peaking_dB"
foreach vx 0.35 0.80 1.35
  alter vc dc = $vx
  ac dec 20 1e5 2e9
  let mag = db(v(vbuf))
  meas ac pk max mag
  meas ac f3 when mag=-3
  let f3m = f3/1e6
  echo "  $vx  $&f3m  $&pk"
end
.endc
.end
