tspcdiv16 first-stage speed at ss_hot: divide ratio from 3 to 6 GHz

.include build/corner/ss_hot.spice
.include build/spice/tspcdiv16.spice

.param fclk=3e9
.param period={1/fclk}
.option method=trap
.csparam vsup={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vload vload 0 {vdd}

* CLOCK SOURCE
* A 50 ps ramp through 200 ohm and two kit inverters stands in for a cml2cmos output.
Vsrc src 0 pulse(0 {vdd} 100p 50p 50p {period/2-50p} {period})
Rsrc src drv0 200
Xd1p drv1 drv0 vdrv vdrv sky130_fd_pr__pfet_01v8 W=2 L=0.15
Xd1n drv1 drv0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Xd2p clk drv1 vdrv vdrv sky130_fd_pr__pfet_01v8 W=4 L=0.15
Xd2n clk drv1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15

* DEVICE UNDER TEST
Xdut vdd 0 clk out tspcdiv16

* LOAD
* Estimate of the PFD's FB input, 10 fF of wire and one inverter.
Cfb out 0 10f
Xlp fbb out vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15
Xln fbb out 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15

.options klu
.tran 3p 30n

.control
let vh = vsup/2
foreach freq 3e9 4e9 5e9 6e9
  alterparam fclk=$freq
  reset
  run
  meas tran out_rise1 when v(out)=vh rise=2
  meas tran out_rise2 when v(out)=vh rise=4
  let ratio = $freq*(out_rise2 - out_rise1)/2
  echo "fclk $freq ratio $&ratio"
  destroy all
end
.endc
.end
