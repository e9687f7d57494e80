cgm_bias design bench: start-up from a 10 ns and a 10 us supply ramp and after PD falls
.include build/corner/tt.spice
.include build/spice/cgm_bias.spice
.options method=trap xmu=0.45 noinit

* CELL WITH ITS RECEIVERS
* Diode pfets stand in for the pump and oscillator inputs. The capacitors are estimates of
* the receivers' gates and routing on each bias line.
.subckt loaded vdd pd nbias_drain icp_ref icp_diode itail_ref itail_diode nflat_drain vmid vck
x1 vdd 0 pd nbias pbias icp_ref itail_ref vmid vlo vhi nflat pflat vck cgm_bias
xicp icp_diode icp_diode vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
xitail itail_diode itail_diode vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5
xnbias nbias_drain nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5
xnflat nflat_drain nflat 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5
cnbias nbias 0 300f
cpbias pbias vdd 100f
cnflat nflat 0 100f
cpflat pflat vdd 200f
.ends

* FAST RAMP
vdd_fast vdd_fast 0 pwl(0 0 10n {vdd})
xfast vdd_fast 0 nb_fast icp_fast icpd_fast itail_fast itaild_fast nf_fast vmid_fast vck_fast loaded
vnb_fast nb_fast 0 0.9
vnf_fast nf_fast 0 0.9
vicp_fast icp_fast icpd_fast 0
vitail_fast itail_fast itaild_fast 0

* SLOW RAMP
vdd_slow vdd_slow 0 pwl(0 0 10u {vdd})
xslow vdd_slow 0 nb_slow icp_slow icpd_slow itail_slow itaild_slow nf_slow vmid_slow vck_slow loaded
vnb_slow nb_slow 0 0.9
vnf_slow nf_slow 0 0.9
vicp_slow icp_slow icpd_slow 0
vitail_slow itail_slow itaild_slow 0

* POWER-DOWN RELEASE
* PD falls at 2 us with a 200 ps edge behind 1 kOhm.
vdd_pd vdd_pd 0 {vdd}
vpd pd_drive 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
rpd pd_drive pd_pin 1k
xpd vdd_pd pd_pin nb_pd icp_pd icpd_pd itail_pd itaild_pd nf_pd vmid_pd vck_pd loaded
vnb_pd nb_pd 0 0.9
vnf_pd nf_pd 0 0.9
vicp_pd icp_pd icpd_pd 0
vitail_pd itail_pd itaild_pd 0

.control
set num_threads=1
tran 1n 16u 0 20n

* SETTLED VALUES AND SETTLING TIMES
* Each time is the last instant the output crosses 99 % of its value at 16 us.
foreach case fast slow pd
  echo "CASE $case"
  let i_nbias = -i(vnb_$case)*1e6
  let i_nflat = -i(vnf_$case)*1e6
  let i_icp = -i(vicp_$case)*1e6
  let i_itail = -i(vitail_$case)*1e6
  meas tran nbias_end find i_nbias at=16u
  meas tran nflat_end find i_nflat at=16u
  meas tran icp_end find i_icp at=16u
  meas tran itail_end find i_itail at=16u
  meas tran vmid_end find v(vmid_$case) at=16u
  meas tran vck_end find v(vck_$case) at=16u
  let nbias_99 = 0.99*nbias_end
  let itail_99 = 0.99*itail_end
  let vmid_99 = 0.99*vmid_end
  meas tran t_nbias when i_nbias=nbias_99 rise=last
  meas tran t_itail when i_itail=itail_99 rise=last
  meas tran t_vmid when v(vmid_$case)=vmid_99 rise=last
end

.endc
.end
