pfd and chargepump into the loop filter: net charge per reference cycle versus phase error

.include build/corner/tt.spice
.include build/spice/pfd.spice
.include build/spice/chargepump.spice
.include build/spice/loopfilter.spice

* REF edge at 1 ns and 9 ns, FB later by terr (REF leading gives positive terr)
.param terr=0
.param period=8n
.param vlock=0.8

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
vddc vddc 0 {vdd}
iref icp_ref 0 15u
ven en 0 {vdd}
vmid vmid 0 {vlock*vdd/1.8}
vpreset preset 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)

* CLOCKS
vrefsrc refsrc 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
vfbsrc fbsrc 0 pulse(0 {vdd} {1n+terr} 100p 100p {period/2-100p} {period})
rref refsrc refin 200
rfb fbsrc fbin 200
xdref refin ref vdd 0 driver
xdfb fbin fb vdd 0 driver

* PFD, PUMP AND FILTER
xpfd vddp 0 ref fb up upb dn dnb pfd
xcp vddc 0 up upb dn dnb icp_ref en vpump vbuf chargepump
vmeas vpump vctrl 0
xlf vdd 0 vctrl preset vmid loopfilter
* estimate of the two window comparator inputs
cwin vbuf 0 40f

.options method=trap
.control
set num_threads=1
echo "terr_ps  charge_fC  vctrl_V"
set first = 1
set spo = none
foreach pe -200 -150 -100 -80 -60 -50 -40 -30 -20 -10 -5 0 5 10 20 30 40 50 60 80 100 150 200
  alterparam terr = {$pe*1e-12}
  reset
  tran 1p 13n 0 5p
  meas tran q integ i(vmeas) from=5n to=13n
  meas tran vc avg v(vctrl) from=5n to=13n
  let qf = q*1e15
  echo "$pe  $&qf  $&vc"
  if $first = 0
    if (qf*($qprev) le 0) & (qf ne $qprev)
      let x = ($peprev) - ($qprev)*(($pe) - ($peprev))/(qf - ($qprev))
      set spo = "$&x"
    end
  end
  set first = 0
  set qprev = "$&qf"
  set peprev = $pe
  if $pe eq 0
    meas tran iddp avg i(vddp) from=5n to=13n
    meas tran iddc avg i(vddc) from=5n to=13n
    let vnow = v(vdd)[0]
    let half = vnow/2
    meas tran skew trig v(fb) val=$&half rise=2 targ v(ref) val=$&half rise=2
    let ppfd = -iddp*vnow*1e6
    let ppump = -iddc*vnow*1e6
    let skewps = skew*1e12
    set ppfdv = "$&ppfd"
    set ppumpv = "$&ppump"
    set skewv = "$&skewps"
  end
end
echo "power at zero error: PFD $ppfdv uW, chargepump $ppumpv uW (REF to FB pin skew $skewv ps)"
echo "static phase offset at lock (zero net charge): $spo ps"

* OFFSET AT THE EDGES OF THE TRACKING WINDOW
foreach vl 0.55 1.05
  alterparam vlock = $vl
  set first = 1
  set spo = none
  foreach pe -10 -5 0 5 10
    alterparam terr = {$pe*1e-12}
    reset
    tran 1p 13n 0 5p
    meas tran q integ i(vmeas) from=5n to=13n
    let qf = q*1e15
    if $first = 0
      if (qf*($qprev) le 0) & (qf ne $qprev)
        let x = ($peprev) - ($qprev)*(($pe) - ($peprev))/(qf - ($qprev))
        set spo = "$&x"
      end
    end
    set first = 0
    set qprev = "$&qf"
    set peprev = $pe
  end
  echo "static phase offset with VMID at $vl V: $spo ps"
end
alterparam vlock = 0.8

* PUMP DISABLED, REF LEADING BY 200 PS
alterparam terr = 200p
reset
alter ven dc = 0
tran 1p 13n 0 5p
meas tran qoff integ i(vmeas) from=5n to=13n
let qoff_fc = qoff*1e15
echo "EN low, REF leading by 200 ps: $&qoff_fc fC per cycle"
.endc
.end
