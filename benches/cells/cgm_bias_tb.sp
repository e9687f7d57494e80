cgm_bias design bench: outputs, temperature, supply and power-down at the operating point
.include build/corner/tt.spice
.include build/spice/cgm_bias.spice
.options method=trap

* SUPPLIES
* The cell has its own source so that its power excludes the receivers below.
vcell vdd_cell 0 {vdd}
vload vdd 0 {vdd}
vpd pd 0 0

x1 vdd_cell 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias

* RECEIVER ESTIMATES
* Diode pfets stand in for the pump and oscillator inputs, with ammeters in series.
vicp icp_ref icp_diode 0
xicp icp_diode icp_diode vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
vitail itail_ref itail_diode 0
xitail itail_diode itail_diode vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5

* CONTRACT MIRRORS
* One mirror device per gate output at the contract size, drain held mid-supply.
vnbias_drain nbias_drain 0 0.9
xnbias nbias_drain nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5
vpbias_drain pbias_drain 0 0.9
xpbias pbias_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5
vnflat_drain nflat_drain 0 0.9
xnflat nflat_drain nflat 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5
vpflat_drain pflat_drain 0 0.9
xpflat pflat_drain pflat vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5

.control
set num_threads=1

* NOMINAL POINT
op
echo "NOMINAL vdd $&v(vdd)"
print v(nbias) v(pbias) v(nflat) v(pflat) v(icp_ref) v(itail_ref)
print v(vmid) v(vlo) v(vhi) v(vck)
let i_nbias = -i(vnbias_drain)*1e6
let i_pbias = i(vpbias_drain)*1e6
let i_nflat = -i(vnflat_drain)*1e6
let i_pflat = i(vpflat_drain)*1e6
let i_icp = -i(vicp)*1e6
let i_itail = -i(vitail)*1e6
let p_cell_uw = -i(vcell)*v(vdd_cell)*1e6
print i_nbias i_pbias i_nflat i_pflat i_icp i_itail p_cell_uw
let vmid_error_mv = (v(vmid) - v(x1.ladder_mid))*1e3
print vmid_error_mv

* TEMPERATURE
foreach celsius -40 125
  option temp=$celsius
  op
  echo "TEMPERATURE $celsius C"
  let i_nbias = -i(vnbias_drain)*1e6
  let i_nflat = -i(vnflat_drain)*1e6
  let i_pflat = i(vpflat_drain)*1e6
  let i_icp = -i(vicp)*1e6
  let i_itail = -i(vitail)*1e6
  let p_cell_uw = -i(vcell)*v(vdd_cell)*1e6
  print i_nbias i_nflat i_pflat i_icp i_itail p_cell_uw
  print v(vmid) v(vlo) v(vhi) v(vck)
end
option temp=27

* SUPPLY
foreach supply 1.71 1.89
  alter vcell dc=$supply
  alter vload dc=$supply
  op
  echo "SUPPLY $supply V"
  let i_nbias = -i(vnbias_drain)*1e6
  let i_nflat = -i(vnflat_drain)*1e6
  let i_pflat = i(vpflat_drain)*1e6
  let i_icp = -i(vicp)*1e6
  let i_itail = -i(vitail)*1e6
  let p_cell_uw = -i(vcell)*v(vdd_cell)*1e6
  print i_nbias i_nflat i_pflat i_icp i_itail p_cell_uw
  print v(vmid) v(vlo) v(vhi) v(vck)
end
alter vcell dc=1.8
alter vload dc=1.8

* POWER-DOWN
alter vpd dc=1.8
op
echo "POWER-DOWN"
print v(nbias) v(pbias) v(nflat) v(pflat) v(icp_ref) v(itail_ref)
print v(vmid) v(vlo) v(vhi) v(vck)
let i_cell_na = -i(vcell)*1e9
let i_icp_na = -i(vicp)*1e9
let i_itail_na = -i(vitail)*1e9
print i_cell_na i_icp_na i_itail_na
.endc
.end
