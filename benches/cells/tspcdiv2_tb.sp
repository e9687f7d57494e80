tspcdiv2 design bench: 125 MHz REF in, 62.5 MHz clk_sys out

.include build/corner/tt.spice
.include build/spice/tspcdiv2.spice

.param fclk=125e6
.param period={1/fclk}
.option method=trap
.csparam vsup={vdd}
.csparam fclk={fclk}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* REFERENCE INPUT
* Off-chip REF enters through a 50 ohm source and one kit-sized inverter.
Vsrc src 0 pulse({vdd} 0 1n 200p 200p {period/2-200p} {period})
Rsrc src drv0 50
Xdp clk drv0 vdrv vdrv sky130_fd_pr__pfet_01v8 W=2 L=0.15
Xdn clk drv0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

* DEVICE UNDER TEST
Xdut vdd 0 clk out tspcdiv2

* LOAD
* Estimate of the clk_sys tree input and its wire.
Cload out 0 20f

.options klu
.tran 20p 70n

.control
run
let vh = vsup/2
meas tran out_rise1 when v(out)=vh rise=2
meas tran out_rise2 when v(out)=vh rise=3
let fout = 1/(out_rise2 - out_rise1)
let ratio = fclk/fout
print fout ratio

meas tran edge_rise when v(clk)=vh rise=last to=out_rise2
let delay_rise = out_rise2 - edge_rise
meas tran out_fall when v(out)=vh fall=last
meas tran edge_fall when v(clk)=vh rise=last to=out_fall
let delay_fall = out_fall - edge_fall
print delay_rise delay_fall

meas tran idd avg i(vdd) from=out_rise1 to=out_rise2
let power = -idd*vsup
print power
.endc
.end
