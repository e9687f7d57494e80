bias referenced to the unit capacitor: power-up, settled levels, power and ripple
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY, 10 ns ramp; the bias cell has its own for the power figure
Vdd vdd 0 pwl(0 0 10n {vdd})
Vcap vcap vdd 0

* REF from the end of the ramp, 125 MHz with 100 ps edges behind 300 ohm
Vref refsrc 0 pulse(0 {vdd} 10n 100p 100p 3.9n 8n)
Rref refsrc ref 300

Xcap vcap 0 ref ncap pcap capbias

* LOAD: the starve pairs and clamp bias mirrors of the I and Q units, held static
Xload_n 0 ncap 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=270 nf=27 m=10
Xload_p vdd pcap vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=770 nf=77 m=10
Xload_b vdd pcap vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 m=2

.options method=trap klu
.save v(ncap) v(pcap) i(vcap) @PROBES@
.tran 20p @STOP@ 0 50p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata @TABLE@ v(ncap) v(pcap) i(vcap) @PROBES@
.endc
.end
