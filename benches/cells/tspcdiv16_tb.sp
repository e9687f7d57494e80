tspcdiv16 design bench: 2 GHz CMOS clock in, 125 MHz out into the PFD's FB input

.include build/corner/tt.spice
.include build/spice/tspcdiv16.spice

.param fclk=2e9
.param period={1/fclk}
.option method=trap
.csparam vsup={vdd}
.csparam fclk={fclk}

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
.tran 5p 40n

.control
run
let vh = vsup/2
meas tran out_rise1 when v(out)=vh rise=2
meas tran out_rise2 when v(out)=vh rise=3
let fout = 1/(out_rise2 - out_rise1)
let ratio = fclk/fout
print fout ratio

meas tran t4 when v(xdut.clk4)=vh rise=last to=out_rise2
meas tran t3 when v(xdut.clk3)=vh rise=last to=t4
meas tran t2 when v(xdut.clk2)=vh rise=last to=t3
meas tran t1 when v(clk)=vh rise=last to=t2
let delay_rise = out_rise2 - t1
meas tran out_fall when v(out)=vh fall=last
meas tran f4 when v(xdut.clk4)=vh rise=last to=out_fall
meas tran f3 when v(xdut.clk3)=vh rise=last to=f4
meas tran f2 when v(xdut.clk2)=vh rise=last to=f3
meas tran f1 when v(clk)=vh rise=last to=f2
let delay_fall = out_fall - f1
print delay_rise delay_fall

meas tran idd avg i(vdd) from=out_rise1 to=out_rise2
let power = -idd*vsup
print power
.endc
.end
