clkcomp offset: input threshold of fixed-seed mismatch samples by binary search

* the kit's mismatch section at tt and 27 C in place of the corner header
.include build/corner/tt_mm.spice
.include build/spice/clkcomp.spice

.param period=16n
.param cm=0.9
.option method=trap
.csparam vsup={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* STROBE
Vstrobe src 0 pulse({vdd} 0 4n 100p 100p {period/2-100p} {period})
Xlp clk src vlogic vlogic sky130_fd_pr__pfet_01v8 W=2 L=0.15
Xln clk src 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

* INPUTS
Vdiff diff 0 0
Binp srcp 0 v={cm + v(diff)/2}
Binn srcn 0 v={cm - v(diff)/2}
Rinp srcp inp 1k
Rinn srcn inn 1k

* DEVICE UNDER TEST
Xdut vdd 0 inp inn clk out clkcomp
Cout out 0 5f

.tran 10p 30n

.control
let vh = vsup/2
let samples = 10
let offsets = vector(samples)
let index = 0
while index < samples
  let seed = 11 + index
  setseed $&seed
  mc_source

  * each step decides twice (strobes at 4 ns and 20 ns) from a fresh operating point
  let low = -15m
  let high = 15m
  let step = 0
  while step < 9
    let middle = (low + high)/2
    alter vdiff dc = $&middle
    tran 10p 30n
    meas tran decision find v(out) at=28n
    if decision > vh
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let threshold = (low + high)/2
  let offsets[index] = threshold
  echo "seed $&seed: threshold $&threshold V"
  let index = index + 1
end
let mean_offset = mean(offsets)
let sigma = sqrt(mean((offsets - mean_offset)^2)*samples/(samples - 1))
print mean_offset sigma
.endc
.end
