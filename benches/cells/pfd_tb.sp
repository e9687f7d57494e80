pfd driving the chargepump switches: delays, reset width, output pair skew, frequency detection

.include build/corner/tt.spice
.include build/spice/pfd.spice
.include build/spice/chargepump.spice
.include build/spice/loopfilter.spice

.param terr=0
.param fbperiod=8n

* CLOCK DRIVER
* 100 ps source edges behind 200 ohm, then two kit-sized inverters
.subckt driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
iref icp_ref 0 15u
ven en 0 {vdd}
vmid vmid 0 {0.8*vdd/1.8}
vpreset preset 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)

* CLOCKS
vrefsrc refsrc 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
vfbsrc fbsrc 0 pulse(0 {vdd} {1n+terr} 100p 100p {fbperiod/2-100p} {fbperiod})
rref refsrc refin 200
rfb fbsrc fbin 200
xdref refin ref vdd 0 driver
xdfb fbin fb vdd 0 driver

* PFD WITH ITS REAL LOAD
xpfd vddp 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb icp_ref en vctrl vbuf chargepump
xlf vdd 0 vctrl preset vmid loopfilter
* estimate of the two window comparator inputs
cwin vbuf 0 40f

.options method=trap
.control
set num_threads=1

* LOCKED EDGES
tran 1p 13n 0 5p
let half = v(vdd)[0]/2
set halfv = "$&half"
meas tran tcq_up trig v(ref) val=$halfv rise=2 targ v(up) val=$halfv rise=2
meas tran tcq_dn trig v(fb) val=$halfv rise=2 targ v(dn) val=$halfv rise=2
meas tran width_up trig v(up) val=$halfv rise=2 targ v(up) val=$halfv fall=2
meas tran width_dn trig v(dn) val=$halfv rise=2 targ v(dn) val=$halfv fall=2
meas tran rst_delay trig v(fb) val=$halfv rise=2 targ v(xpfd.rst) val=$halfv rise=2
meas tran skew_up_on trig v(up) val=$halfv rise=2 targ v(upb) val=$halfv fall=2
meas tran skew_up_off trig v(up) val=$halfv fall=2 targ v(upb) val=$halfv rise=2
meas tran skew_dn_on trig v(dn) val=$halfv rise=2 targ v(dnb) val=$halfv fall=2
meas tran skew_dn_off trig v(dn) val=$halfv fall=2 targ v(dnb) val=$halfv rise=2
meas tran cross_up_on when v(up)=v(upb) rise=2
meas tran cross_dn_on when v(dn)=v(dnb) rise=2
meas tran vcross_up find v(up) at=cross_up_on
meas tran vcross_dn find v(dn) at=cross_dn_on
meas tran idd avg i(vddp) from=5n to=13n
let power_uw = -idd*v(vdd)[0]*1e6
let vddnow = v(vdd)[0]
set vddv = "$&vddnow"
echo "pfd power $&power_uw uW at 125 MHz, zero error"

* REF LEADING BY 100 PS
alterparam terr = 100p
reset
tran 1p 13n 0 5p
meas tran width_up_lead trig v(up) val=$halfv rise=2 targ v(up) val=$halfv fall=2
meas tran width_dn_lead trig v(dn) val=$halfv rise=2 targ v(dn) val=$halfv fall=2

* FREQUENCY DETECTION, FB AT 100 MHz
alterparam terr = 0
alterparam fbperiod = 10n
reset
tran 2p 80n 0 10p
meas tran duty_up avg v(up) from=8n to=80n
meas tran duty_dn avg v(dn) from=8n to=80n
let duty_up_pct = 100*duty_up/$vddv
let duty_dn_pct = 100*duty_dn/$vddv
echo "REF 125 MHz against FB 100 MHz: UP high $&duty_up_pct %, DN high $&duty_dn_pct %"
.endc
.end
