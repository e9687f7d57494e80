loopfilter design bench: preset from 0.3 V and 1.4 V through the cgm_bias VMID buffer, droop, element values
.include build/corner/tt.spice
.include build/spice/cgm_bias.spice
.include build/spice/loopfilter.spice
.options method=trap xmu=0.45 noinit

* BIAS WITH ITS RECEIVERS
* Each preset case has its own cgm_bias, so the two cases never share the VMID buffer.
.subckt bias vdd vmid
x1 vdd 0 0 nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
xicp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
xitail itail_ref itail_ref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5
.ends

* VCTRL LOAD
* Estimate of the pump output, the pump buffer input and the oscillator varactor wells.
.subckt vctrl_load vctrl
cload vctrl 0 300f
.ends

vdd vdd 0 {vdd}

* PRESET DRIVE
* PRESET rises at 100 ns with a 200 ps edge behind 1 kOhm.
vpreset preset_drive 0 pwl(0 0 100n 0 100.2n {vdd})
rpreset preset_drive preset 1k
vlow preset_low 0 0

* PRESET FROM 0.3 V
xbias_up vdd vmid_up bias
xfilter_up vdd 0 vctrl_up preset vmid_up loopfilter
xload_up vctrl_up vctrl_load

* PRESET FROM 1.4 V
xbias_down vdd vmid_down bias
xfilter_down vdd 0 vctrl_down preset vmid_down loopfilter
xload_down vctrl_down vctrl_load

* LEAKAGE AND ELEMENT VALUES
* This copy has PRESET low and VCTRL held by a source, for the DC and AC runs below.
xbias_hold vdd vmid_hold bias
vac vctrl_ac 0 dc 0.8 ac 1
xfilter_ac vdd 0 vctrl_ac preset_low vmid_hold loopfilter

.ic v(vctrl_up)=0.3 v(xfilter_up.hold)=0.3 v(vctrl_down)=1.4 v(xfilter_down.hold)=1.4

.control
set num_threads=1
tran 0.5n 3u 0 5n

* PRESET SETTLING
* The target is VMID as it stands before PRESET rises, because the switch pulls the
* buffer output far off for a while.
meas tran vmid_up_start find v(vmid_up) at=99n
meas tran vmid_down_start find v(vmid_down) at=99n
let error_up = abs(v(vctrl_up) - vmid_up_start)
let error_down = abs(v(vctrl_down) - vmid_down_start)
meas tran t_up when error_up=1m fall=last
meas tran t_down when error_down=1m fall=last
let settle_up_us = (t_up - 100n)*1e6
let settle_down_us = (t_down - 100n)*1e6
meas tran vmid_up_min min v(vmid_up) from=100n to=3u
meas tran vmid_down_max max v(vmid_down) from=100n to=3u
meas tran vctrl_up_end find v(vctrl_up) at=3u
meas tran vmid_up_end find v(vmid_up) at=3u
meas tran vctrl_down_end find v(vctrl_down) at=3u
meas tran hold_up_end find v(xfilter_up.hold) at=3u
meas tran hold_down_end find v(xfilter_down.hold) at=3u
echo "PRESET: settling to 1 mV after PRESET rises (us)"
print settle_up_us settle_down_us


* LEAKAGE
* The droop bound puts the whole leakage on the node capacitance alone, without C1.
echo "LEAKAGE: current into VCTRL with PRESET low (fA) and droop bound over 1 us (uV)"
foreach level 0.35 1.35
  alter vac dc=$level
  op
  let leak_fa = i(vac)*1e15
  let droop_uv = i(vac)*1e-6/2.5e-12*1e6
  echo "VCTRL $level V"
  print leak_fa droop_uv
end
alter vac dc=0.8

* ELEMENT VALUES
* At 10 Hz the admittance of VCTRL is that of C1 and the node capacitance together. At
* 100 MHz its real part is 1/R and its imaginary part the node capacitance alone.
ac lin 1 10 10
let c_total_pf = imag(-i(vac))/(2*pi*10)*1e12
set low_plot = $curplot
ac lin 1 100meg 100meg
let r_kohm = 1/real(-i(vac))/1e3
let c_node_pf = imag(-i(vac))/(2*pi*100e6)*1e12
let c1_pf = {$low_plot}.c_total_pf - c_node_pf
echo "ELEMENTS: R, C1 and the whole VCTRL node capacitance (C2 with switch and wire)"
print r_kohm c1_pf c_node_pf
.endc
.end
