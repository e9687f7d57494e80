chargepump dummy buffer isolation: comparator kick on VBUF seen at VCTRL

.include build/corner/tt.spice
.include build/spice/chargepump.spice
.include build/spice/loopfilter.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref icp_ref 0 15u
ven en 0 {vdd}
vmid vmid 0 {0.8*vdd/1.8}
vpreset preset 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)

* SOURCES PARKED IN THE DUMMY BRANCH
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

xcp vdd 0 up upb dn dnb icp_ref en vpump vbuf chargepump
vmeas vpump vctrl 0
xlf vdd 0 vctrl preset vmid loopfilter
* estimate of the two window comparator inputs
cwin vbuf 0 40f

* 12 fC strobe kick out of VBUF, the upper R9 figure for one comparator
ikick vbuf 0 pulse(0 240u 3n 10p 10p 40p 100n)

.options method=trap
.control
set num_threads=1
tran 1p 14n 0 5p
meas tran vbuf0 find v(vbuf) at=2.9n
meas tran vbufmin min v(vbuf) from=2.9n to=6n
meas tran vbuf2 find v(vbuf) at=5n
meas tran vc0 find v(vctrl) at=2.9n
meas tran vcmin min v(vctrl) from=2.9n to=6n
meas tran qnet integ i(vmeas) from=2.9n to=14n
let dvbuf = (vbuf0-vbufmin)*1e3
let dvbuf2 = (vbuf0-vbuf2)*1e3
let dvc = (vc0-vcmin)*1e6
let qfc = qnet*1e15
echo "VBUF dip $&dvbuf mV, $&dvbuf2 mV left 2 ns after the kick"
echo "VCTRL dip $&dvc uV, net charge into the filter $&qfc fC"
.endc
.end
