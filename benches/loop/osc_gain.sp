oscillator start-up gain in its highest-capacitance band
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
Xicp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1

Xvco vdd 0 vctrl b4 b3 b2 b1 b0 itail_ref outp outn ct lcvco
Xcoil outp outn ct 0 coil_pi
* wire estimates of the levels above, from tank to divider
Cwire_p outp 0 @CWIRE@
Cwire_n outn 0 @CWIRE@
Xdiv vdd 0 outp outn nbias ip in qp qn vck cmldiv2
Xci vdd 0 ip in nbias ci cml2cmos
Xcf vdd 0 ip in nbias cf cml2cmos
Xcq vdd 0 qp qn nbias cq cml2cmos
Xcd vdd 0 qp qn nbias cd cml2cmos
Cci ci 0 10f
Ccf cf 0 10f
Ccq cq 0 10f
Ccd cd 0 10f

* every bit set: the most capacitance, the lowest Rp
Vctrl vctrl 0 dc @VCTRL@ ac 0
Vb4 b4 0 {vdd}
Vb3 b3 0 {vdd}
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}

* differential test current, zero at DC
Iinj outn outp dc 0 ac 1

.control
op
@PRINT_GM@
ac lin 801 @F_LOW@ @F_HIGH@
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ real(v(outp)-v(outn)) imag(v(outp)-v(outn))
* varactor wells seen from VCTRL
alter @iinj[acmag]=0
alter @vctrl[acmag]=1
ac lin 3 1e6 10e6
wrdata @WELL_TABLE@ imag(i(vctrl))
.endc
.end
