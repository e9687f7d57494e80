quaddet bench on the interpolator output edges: slope, offset, ripple and step settling of the XOR detector at 2 GHz

.include build/corner/tt.spice
.include build/spice/quaddet.spice
.include build/corner/stdcells.spice

.param period=500p
.param edge=60p
.param duty=0.515
.param quarter={period/4}
.param tb=45n
.param tc=80n
.param jumpb=1.25p
.param jumpc=-5p
.option method=trap
.csparam vsup={vdd}
.csparam period={period}
.csparam tb={tb}
.csparam tc={tc}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* I AND Q SOURCES
* Q is three pulse trains in series. Its lag behind I is a quarter period until tb, one code
* step (jumpb) more until tc, and jumpc from a quarter period after that. The drivers invert,
* so a source is low for the high part of the clock at the taps.
Vi srci 0 pulse(0 {vdd} 200p {edge} {edge} {period*(1-duty)-edge} {period})
Vqa srcq qb pulse(0 {vdd} {200p+quarter} {edge} {edge} {period*(1-duty)-edge} {period} {tb/period})
Vqb qb qc pulse(0 {vdd} {200p+quarter+tb+jumpb} {edge} {edge} {period*(1-duty)-edge} {period} {(tc-tb)/period})
Vqc qc 0 pulse(0 {vdd} {200p+quarter+tc+jumpc} {edge} {edge} {period*(1-duty)-edge} {period})

* INTERPOLATOR OUTPUT STAGES
* The last restorer (8/4), the driver (11/5.5 and 20/10) and the wire estimate of phaseinterp,
* then the lane spine of the quad bench: 200 fF and one clkbuf_8 with 20 fF behind it.
Ri srci i0 100
Xi1p i1 i0 vdrv vdrv sky130_fd_pr__pfet_01v8 W=8 L=0.15
Xi1n i1 i0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
Xi2p i2 i1 vdrv vdrv sky130_fd_pr__pfet_01v8 W=11 L=0.15 nf=2
Xi2n i2 i1 0 0 sky130_fd_pr__nfet_01v8 W=5.5 L=0.15
Xi3p clki i2 vdrv vdrv sky130_fd_pr__pfet_01v8 W=20 L=0.15
Xi3n clki i2 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15
Cwi clki 0 5f
Cspi clki 0 200f
Xbufi clki 0 0 vdrv vdrv spinei sky130_fd_sc_hd__clkbuf_8
Cbri spinei 0 20f
Rq srcq q0 100
Xq1p q1 q0 vdrv vdrv sky130_fd_pr__pfet_01v8 W=8 L=0.15
Xq1n q1 q0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
Xq2p q2 q1 vdrv vdrv sky130_fd_pr__pfet_01v8 W=11 L=0.15 nf=2
Xq2n q2 q1 0 0 sky130_fd_pr__nfet_01v8 W=5.5 L=0.15
Xq3p clkq q2 vdrv vdrv sky130_fd_pr__pfet_01v8 W=20 L=0.15
Xq3n clkq q2 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15
Cwq clkq 0 5f
Cspq clkq 0 200f
Xbufq clkq 0 0 vdrv vdrv spineq sky130_fd_sc_hd__clkbuf_8
Cbrq spineq 0 20f

* DEVICE UNDER TEST
Xdut vdd 0 clki clkq avgp avgn quaddet

* LOAD
* Estimate of the clkcomp input gate and its wire.
Cinp avgp 0 15f
Cinn avgn 0 15f

.ic v(avgp)=0.85 v(avgn)=0.85 v(xdut.xor_mid)=0.85 v(xdut.xnor_mid)=0.85

.options klu
.tran 2p 115n

.control
run
let diff = v(avgp) - v(avgn)
let vh = vsup/2

* skew of Q behind I at the cell pins, less a quarter period, near the end of each segment.
* Each Q edge is the first after its I edge, because with slow edges and unequal duty the last
* falling edges of I and Q before a given time can lie a period apart.
let ends = vector(3)
let ends[0] = tb - 2n
let ends[1] = tc - 2n
let ends[2] = 113n
let skews = vector(3)
let levels = vector(3)
let ripples = vector(3)
let k = 0
while k < 3
  let stop = ends[k]
  let early = stop - 1n
  meas tran ri when v(clki)=vh rise=last to=$&early
  meas tran fi when v(clki)=vh fall=last to=$&early
  meas tran rq when v(clkq)=vh rise=1 td=$&ri
  meas tran fq when v(clkq)=vh fall=1 td=$&fi
  let skews[k] = (rq - ri + fq - fi)/2 - period/4
  let start = stop - 4n
  meas tran level avg diff from=$&start to=$&stop
  let start = stop - 1n
  meas tran ripple pp diff from=$&start to=$&stop
  let levels[k] = level
  let ripples[k] = ripple
  let k = k + 1
end

let slope = (levels[1] - levels[2])/(skews[1] - skews[2])
let offset = levels[0] - slope*skews[0]
let offset_time = offset/slope
echo "skew at the pins (s): $&skews"
echo "AVGP-AVGN (V): $&levels"
echo "ripple peak to peak (V): $&ripples"
print slope offset offset_time

* settling to 1 mV after the one-code step at tb
let target = levels[1] - 1m
let stop = ends[1]
meas tran settled when diff=$&target cross=last from=$&tb to=$&stop
let settling = settled - tb
print settling

* common mode of the averages at 90 degrees, for the comparator's input range
let common = (v(avgp) + v(avgn))/2
meas tran common_mode avg common from=39n to=43n

* edges and duty cycle of CLKI at the taps
let lo = 0.2*vsup
let hi = 0.8*vsup
meas tran rise_time trig v(clki) val=$&lo rise=40 targ v(clki) val=$&hi rise=40
meas tran fall_time trig v(clki) val=$&hi fall=40 targ v(clki) val=$&lo fall=40
meas tran up when v(clki)=vh rise=40
meas tran down when v(clki)=vh fall=1 td=$&up
let duty_cycle = (down - up)/period
print duty_cycle

meas tran idd avg i(vdd) from=40n to=44n
let power = -idd*vsup
print power
.endc
.end
