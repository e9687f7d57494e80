# Closing the loop

The loop bench (`benches/loop/loop.py`) measures the blocks it needs at its corner, fits a behavioural
oscillator and dividers, runs two settling runs on the transistor PFD, pump and filter, and then runs
ten reference cycles with every analog block as transistors. The wake bench is the same script with the
argument `wake`. It runs three reference cycles of the whole chip and carries the planted circuit faults.

## Ten-cycle run

The whole-chip runs start warm from a snapshot (design review, R28), so that the tank, its bias network,
the pump's bias and the dividers are in their steady state when the pump first sees an error.

- Warm-up. The chip starts from an operating point with VCTRL at the fitted lock voltage, EN high, UP
  and DN low, and a differential step on the tank that leaves the coil carrying about the tank's peak
  current, so the tank starts near its final amplitude. A 10 ns probe (1.25 FB periods) checks that the
  `.ic` took and finds the first FB edge. REF then follows each FB edge by 5 ps. The warm-up lasts 40 ns
  (26 ns in the wake bench, so that at least 16 ns follow the first FB edge) and prints every node
  voltage and both coil currents at eight stops in its last 8 ns.
- Clearing pulse. Where the operating point leaves a detector output set, REF's first edge is a 100 ps
  pulse at 50 ps that clears it, and the probe checks that UP and DN stay low from 0.55 ns to the first
  FB edge. An FB edge within 0.5 ns of the pulse takes its place. Where the detector starts clear the
  pulse is dropped, and the warm-up checks that no detector output rises before the first FB edge.
- Chip's own lock voltage. The oscillator deck measures each point 4 to 8 ns after its start, while the
  tank's bias network is still settling, and after its longer warm-up the whole chip runs 15 to 21 MHz
  below that fit at the same VCTRL. The fit is shifted by that distance, taken from the tank's frequency
  and mean VCTRL over the warm-up's last 8 ns. The warm-up and the model's Kvco stay at the fitted value.
- Snapshot. The first stop at which FB is low and its next edge is at least 2 ns away is taken. C1's
  node, VCTRL and the resistor's inner node are each shifted by their 1 ns mean distance from the chip's
  lock voltage, which places the filter at rest there and keeps the tank's ripple on VCTRL.
- Restarts. Three decks restart from the snapshot in parallel, with `.ic` on every node, the coil
  currents set by `alter @l...[ic]`, and `tran ... uic`. The baseline keeps REF on FB and lowers EN in
  the first nanosecond. The runs place REF's first edge 200 ps after (late_ref) or before (early_ref)
  the next FB edge. Every restart checks that VCTRL starts where the snapshot put it.
- Strobes. STROBE_Q fires every 12 ns and STROBE_W once in the middle of the cycles (the logic strobes
  it once a microsecond). The static logic levels (band, Q code, PD, PRESET, QLOAD) come through 1 kohm.

Every chip deck stops ngspice's transient search at 20 ns, too short for the bias to start. Where Newton
finds no operating point with the `.ic` (ff_cold), a separate 10 ps run seeds the start. Its search has
both coil series resistors raised to 25 ohm (tank Q about 0.25, about 0.1 V of DC drop), so the tank
cannot oscillate and the bias reaches its own operating point in about a minute. The probe and the
warm-up then start by `uic` from that solution, with VCTRL, the filter's nodes, VBUF, the tank and the
detector's outputs moved to their `.ic` values, and each coil inductor carrying the tank's peak current.

| Figure, each printed | Judged |
|---|---|
| oscillator periods in every FB period, baseline and both runs | exactly 32 |
| span of the baseline's ten FB periods against 80 ns | within 60 ps (3 MHz) |
| VCTRL drift over the last 8 ns of the warm-up | within 2 mV |
| VCTRL of each run over the baseline before the pump acts | within 2 mV |
| UP and DN from the snapshot to the first comparison | both low |
| each cycle's FB-REF error | printed |
| change of the span of ten FB periods against the baseline | the model's sign, within 20 % of it |
| filter charge C1 dV1 + C2 dV(VCTRL) net of the baseline, over Icp times the summed error | at least 0.5 |

The error is FB minus REF, so a late FB asks for positive charge and a ratio below zero means the wrong
sign. The filter voltages are averaged over 1 ns (two 2 GHz periods) before the first comparison and
before the eleventh, so the charge covers ten pump actions. hold_locked is 1 only if every row holds.

The model's prediction is `loopmodel.error_response` for the same start, taken as the span change of a
run with the pump less that of a run without it. The start holds the run's first error, the baseline's
frequency as a VCTRL offset (Kvco at lock), and the pump's own charge in lock, measured in the
warm-up's final two cycles as the filter charge a cycle over Icp less the error that the detector saw.
It is printed as hold_pump_offset_ps (44 ps at tt).

## Settling runs

Both settling runs keep the transistor PFD, pump and filter around the fitted oscillator and run
4.5 us with steps of at most 50 ps. The phase step starts 1 ns late at the lock voltage. The frequency
step starts with FB on REF and VCTRL 60 mV below the lock voltage. Each run must settle within 2 % of
its step and hold for 1 us, end within 20 ps of REF, and end with VCTRL within 2 mV of the lock voltage
(settle_locked holds both). The model runs from each run's first error and VCTRL offset, and
step_agreement_pct is the worse of max |e_run - e_model| over the step's size, which is the starting
error for the phase step and the model's largest error for the frequency step.

## Results

In the last CI run every cell but the divider (cmldiv2, extracted) is simulated from its schematic
(loop bench, schematic with the divider extracted, three corners).

| Corner | Ten-cycle figures | lock_hold |
|---|---|---|
| tt | 32 oscillator periods in every FB period, baseline 1.44 MHz from 4.000 GHz, charge ratio 0.85 (REF late) and 1.31 (early), late-REF gap 17.8 % | met |
| ss_hot | late-REF gap 17.4 %, charge ratio 0.81 and 1.37, with the schematic converters and interpolators. With the drawn quadcore the lane and feedback clocks lose edges and the row fails (whole-chip transient with every quadcore cell extracted, outside the benches, layout note) | met |
| ff_cold | VCTRL drift 8.48 mV over the warm-up's last 8 ns (against 2 mV), early-REF span change 38.6 % above the model's (against 20 %) | unmet, listed |

The settling runs settle in 1.59 and 2.40 us at tt and in 1.51 to 3.30 us at every corner, the model
agrees with them within 3.8 to 8.1 %, and the whole chip runs 13.7 to 16.1 MHz below the oscillator
deck's fit (21.9 MHz at ff_cold).

At ff_cold the chip's operating point needs ngspice's transient search, and the seeded start leaves the
tank and VCTRL still settling through the 40 ns warm-up, so the warm-up still pulls in when the snapshot
is taken. With the 25 ohm seed the warm-up's tank ran 3969 to 3980 MHz (loop bench, ff_cold, schematic,
2546 CPU s with the machine loaded). A warm start that begins at the chip's own lock voltage, and a
model that takes Kvco where the chip runs, are the next steps.

### Runs at the chip's own lock voltage

These runs (`signoff sim signoff/easyquad.toml loop --corner C -j 3`, schematics) have every merged
cell, the pump's mirrors at 43 units and the settling deck started with the detector's outputs low.
They came before the repaired interpolator (design review, R22), the damped search and the extracted
divider.

| Figure, loop bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, fitted lock voltage, Kvco at lock | 12, 0.7473 V, 223.0 MHz/V | 12, 0.7783 V, 250.3 MHz/V | 12, 0.8690 V, 181.6 MHz/V |
| lock point fit on the oscillator deck | 0.031 MHz | 0.022 MHz | 0.048 MHz |
| chip's distance from the fit, chip's lock voltage | -15.8 MHz, 0.8173 V | -13.8 MHz, 0.8349 V | -21.3 MHz, 0.9847 V |
| baseline span against 80 ns | +28.3 ps (1.42 MHz low) | +18.0 ps (0.90 MHz low) | -3.6 ps (0.18 MHz high) |
| VCTRL drift, warm-up's last 8 ns and baseline | 0.99 mV, 1.06 mV | 1.98 mV, 1.07 mV | 7.66 mV, 0.51 mV |
| span change and the model's, REF late | +80.9 ps, +68.3 ps (18.4 %) | +74.5 ps, +60.3 ps (23.5 %) | +90.2 ps, +92.4 ps (2.4 %) |
| span change and the model's, REF early | -119.3 ps, -114.5 ps (4.2 %) | -115.5 ps, -116.8 ps (1.1 %) | -102.2 ps, -84.3 ps (21.1 %) |
| filter charge ratio, REF late and early | 0.86, 1.27 | 0.80, 1.41 | 0.89, 1.29 |
| oscillator periods in every FB period | 32 | 32 | 32 |
| hold_locked | 1 | 0 | 0 |
| phase and frequency step, settling time | 1.60 us, 2.53 us | 1.57 us, 3.26 us | 1.64 us, 1.93 us |
| step_agreement_pct | 8.5 % | 2.9 % | 6.3 % |
| power | 42.8 mW | 36.6 mW | 50.4 mW |
| cpu_s (three processes at a time) | 2044 | 1988 | 2027 |

At tt every row was met. At ss_hot only the late-REF gap missed (23.5 % against 20 %), with the model
taking Kvco at the fitted lock voltage while the chip ran 57 mV higher. At ff_cold the chip sat
21.3 MHz from the fit, its lock voltage 116 mV above the fitted one, and the warm-up still pulled in
when the snapshot was taken (drift 7.66 mV, early-REF gap 21.1 %).

### Wake bench

The wake bench runs the same warm-up and one run with REF late for three cycles. wake_wired is 1 if the
filter charge ratio is at least 0.5, the detector is idle before the first comparison, and the FB edges
move against the baseline with the model's sign by at least half of its prediction. The last condition
sees the oscillator's control wiring, where the charge alone does not (last row).

| State and run | Charge ratio | FB move, model's | wake_wired |
|---|---|---|---|
| own lock voltage, tt (schematic, 404 CPU s), chip 15.4 MHz from the fit, baseline 1.96 MHz from 4.000 GHz | 0.94 | 15.8 ps, 13.7 ps | 1 |
| own lock voltage, crossed_up_dn applied to a copy (597 CPU s) | -1.17 | -18.9 ps, +13.4 ps | 0 |
| merged cells at the fitted lock voltage, tt (schematic, 481.4 CPU s), baseline 16.9 MHz low | 0.86 (-61.0 fC) | 11.1 ps, 10.0 ps | 1 |
| same, crossed_up_dn (489.1 CPU s) | -1.13 (+82.0 fC) | -14.5 ps, +9.9 ps | 0 |
| first-cut cells, tt (schematic, 5.6 CPU minutes) | 0.91 (-87.9 fC) | 18.9 ps, 17.2 ps | 1 |
| same, crossed_up_dn | -1.12 (+112.1 fC) | -22.8 ps, +17.1 ps | 0 |
| same, the oscillator's control pin on VMID (scratch copy, outside CI), baseline 5.4 MHz low | 1.04 (-98.4 fC) | 0.03 ps, 16.5 ps | 0 |

## Earlier states

These loop bench runs (schematics, `--corner C -j 3`) placed the snapshot at the fitted lock voltage,
before the pump's mirrors went to 43 units. The first-cut rows ran with the merged interpolator units,
before the detector's outputs had an `.ic` (which left the wake figures unchanged). The merged cells are
lcvco with a 7.5 mA flat tail, 15 um varactor fingers and a larger bank unit (band 12 nearest 4.0 GHz at
tt), cml2cmos with output keepers, clkcomp with a native input pair and kickback cancellers, and the
merged phaseinterp.

| State, corner, CPU | Baseline span against 80 ns | VCTRL drift, warm-up and baseline | Span change and the model's, REF late | Same, REF early | Charge ratio, late and early | hold_locked |
|---|---|---|---|---|---|---|
| first cut, tt, 20.4 CPU minutes | +27.5 ps (1.38 MHz low) | 0.47 mV, 0.95 mV | +82.6 ps, +72.8 ps (13.5 %) | -131.1 ps, -129.9 ps (0.9 %) | 0.82, 1.26 | 1 |
| first cut, ss_hot, 21.3 CPU minutes | -89.7 ps (4.49 MHz high) | 5.07 mV (warm-up) | 20.0 % | 2.2 % | 0.83, 1.49 | 0 |
| merged, tt, 1447.5 CPU s | +329.9 ps (16.5 MHz low) | 0.73 mV, 1.48 mV | +19.1 ps, +9.0 ps (111 %) | -161.2 ps, -162.8 ps (0.9 %) | -0.11, 1.14 | 0 |
| merged, ss_hot, 1387.7 CPU s | +289.8 ps (14.5 MHz low) | 1.73 mV, 1.48 mV | +23.3 ps, +9.5 ps (144.7 %) | -156.8 ps, -156.8 ps (0.06 %) | 0.08, 1.23 | 0 |
| merged, ff_cold, 1746.9 CPU s | +402.1 ps (20.1 MHz low) | 6.63 mV, 0.83 mV | +7.0 ps, +11.1 ps (36.8 %) | -165.6 ps, -154.9 ps (6.9 %) | -5.43, 1.12 | 0 |

The first cut met every lock row at tt, and at ss_hot its settling runs and model agreement (4.5 %)
passed (ff_cold was not run). On the merged cells lock_settle, model_agreement and lock_point_fit were
met at every corner and power at tt and ff_cold, and the tt and ff_cold settling decks started at their
`.ic` before the settling runs checked it.

## Steps

| Step, in order (tt, schematics) | Result |
|---|---|
| behavioural oscillator and dividers, transistor cgm_bias, pfd, chargepump and loopfilter, 1 ns late at VMID | locked, settling in 2.14 us against 2.10 us in the linear model (earlier oscillator cut, band 16 nearest 4.0 GHz), and in 0.87 us against 0.79 us on the final cells |
| oscillator on transistors (lcvco, coil_pi, cmldiv2 and four cml2cmos as its load), swept in 50 mV steps and fitted | the fitted lock voltage gives 4.000 GHz within 0.04 MHz when run again |
| oscillator, divider, converters and tspcdiv16 on transistors, pump held off, swapped in as one group because a behavioural divider behind a transistor tank needs a counter that ngspice offers only as XSPICE digital models, whose bridges add their own delays | 32 oscillator periods in every FB period, but at 3.988 GHz instead of 4.000 GHz |
| everything on transistors, pump enabled | 32 periods in every FB period in both runs, charge test failed |
| KLU and the merged interpolator units, ten-cycle deck with REF 200 ps late, same start | FB edges within 2e-5 ps, pump charge -49.586 fC and filter charge 75.074 fC in both, 604 CPU s before and 329 after (1.84 times faster, other benches running) |

## Failures

| Case | Cause | Fix |
|---|---|---|
| oscillator 12 MHz low in the full chip | the levels above the cells (easyquad_analog and quadcore) carry 10 fF wire estimates on each tank node on its way to the divider, so the band was fitted to a tank with 20 fF less on each side | the oscillator decks add the levels' wire estimates, read from their netlists |
| ten-cycle charge of the wrong sign in the late-REF run | the filter also receives charge from the tank, whose common mode falls by about 0.26 V as the start settles, and the varactor wells (0.9 pF on VCTRL) pass that step into VCTRL | the warm start from a snapshot, the filter placed at rest, and the filter charge taken net of a baseline from the same snapshot |
| whole chip 14 to 21 MHz below the fit, with the baseline 16.5 MHz low at tt, 14.5 at ss_hot and 20.1 at ff_cold and the late-REF runs crossing zero error (at tt -197.8 to +151.2 ps, while the warm-up raised VCTRL by only 17.7 mV, 3.9 MHz) | the oscillator deck reads each point 4 to 8 ns after its start, and band 13 at tt was still moving after 100 ns (settled at 3969.3 MHz where the deck's method reads 3986.9 MHz) | the snapshot at the chip's own lock voltage |
| pump's sources not settled, tens of fC a cycle at no error | EN raised during or after the warm-up (see the trials) | EN high in the operating point with REF a source placed on FB's edges, which converges and holds the loop in lock through the warm-up |
| no operating point with crossed_up_dn in the wake bench (the row failed unmeasured), nor in the settling deck at ss_hot with the 43-unit pump, even from node sets | the detector's outputs free at the operating point with the pump enabled | UP and DN low (their complements high) by `.ic` in both decks, after which Newton converges by dynamic gmin stepping |
| no warm start at ff_cold | Newton finds no operating point of the chip there (band 12), and ngspice's fallback search drops the `.ic`. Single operating points of the probe deck failed by Newton, gmin and source stepping alike, with or without any `.ic`, with node sets on every bias node from cgm_bias's own operating point, with `rshunt` and with more iterations | the seeded `uic` start (see the trials) |
| settling run at ss_hot slipped cycles from VCTRL at 0 V | the frequency step's deck found no operating point, and the transient search dropped its `.ic` unchecked | the run checks that VCTRL starts within 2 mV of its `.ic`, and otherwise runs again from node sets of ngspice's own solution with VCTRL, the filter's nodes and VBUF at the starting voltage and the oscillator's phase at its `.ic`. Newton then converged by dynamic gmin stepping and VCTRL started at 0.7183 V |
| VCTRL relaxed by about 10 mV over 60 ns after the snapshot (tt) | the tank's start steps the wells' charge onto C2, which shares it with C1 through R (R C1 C2 / (C1 + C2) is about 33 ns) | the filter nodes placed at rest by their 1 ns averages |
| converters' first cycles skewed (converter design deck) | an `.ic` on the divider outputs alone charged their coupling capacitors | the restarts set every node, so both plates of every capacitor keep their snapshot voltages |
| no FB edge in the probe (loop bench at tt and ss_hot, wake bench at tt), and at tt DN pulled VCTRL from its `.ic` of 0.747 V to 0.659 V | a 2.5 ns probe held an edge of the 8 ns FB period, from an arbitrary divider state, only by chance | the 10 ns probe with REF's clearing pulse. In the tt probe (loop bench, schematic) the first FB edge came at 8.61 ns, and VCTRL (1 ns average) rose to 0.765 V in the first nanosecond and then stayed within 2.5 mV of 0.769 V until that edge |
| UP set for 1.4 ns until the first FB edge (ss_hot, repaired interpolator) | the operating point left FB low and the detector clear, and the clearing pulse set UP | the pulse is dropped where the probe shows that the detector started clear |
| no snapshot in the wake bench (tt) | with a 16 ns warm-up the first FB edge came at about 8.6 ns, and no stop from 8 to 15 ns had two FB edges before it and one after | a 26 ns warm-up |
| `print v(vlo)` printed nothing after an operating point | `.save` limited the vectors kept | the three ladder voltages are saved too |

Which tank quantity moves the chip's frequency away from the deck's is open. Over a merged-cell
baseline's last 20 ns the chip's tank ran at 3.9843 GHz with a differential amplitude of 1.172 V and a
common mode of 1.031 V, against 4.0000 GHz, 1.145 V and 1.007 V on the oscillator deck at the same
VCTRL. VCTRL in the chip carries 46 mV peak to peak of the tank's ripple, while the deck drives it from
a source.

## Trials

| Trial | Result | Kept |
|---|---|---|
| charge from the pump's drain currents | no judged figure exercised the wiring from pump to oscillator (design review, R17) | no |
| model without the pump's own charge (tt) | late-REF run 82.6 ps against a prediction of 100.7 ps, early-REF run 131.1 ps against 102.0 ps (29 %), apart by the offset's sign | no |
| second warm-up from the chip's own lock voltage | warm-up drift 2.08 mV at tt (against 2 mV), late-REF gap 27.7 % at ss_hot | no |
| snapshot by `snsave` and `snload` | ngspice 45 restores a snapshot only with the default solver, and with KLU a small LC test ended in a segmentation fault | no |
| restart by `.ic`, `alter` and `uic` | keeps KLU, and in the same LC test ended 3 ns later within 0.01 % of the run without a restart | yes |
| VCTRL set from a single printed point | an 8 mV step in the first nanoseconds, because VCTRL carries several millivolts of the tank's ripple | no |
| pump on, EN raised while UP and DN were low just before the first REF edge (REF 200 ps late) | sources settled over about 60 ns, the UP switch passed up to +50 fC a cycle and the DN switch -6 fC, charge ratio -0.18 | no |
| pump on in the operating point, REF taken from FB through 50 ohm | no operating point with the merged interpolator netlist (gmin and source stepping failed) | no |
| pump on 0.5 ns into the warm-up | sources still settling at 36 ns, up to 52 fC a cycle at no error | no |
| pump turned off by EN in the baseline | takes effect in a few nanoseconds, because the pump's off devices are strong | yes |
| `uic` start of the settling deck from ngspice's own solution (ss_hot, 43-unit pump) | trajectory 122 % away from the model | no |
| ff_cold start, `.nodeset` from ngspice's own transient solution | On the first cut Newton then converged with the `.ic` in place. On the merged cells the search ended with DN set, VCTRL at 0 V and the tank at 1.31 V against a running common mode of 1.07 V, and with the node sets moved to the `.ic` values Newton converged with the `.ic` on VCTRL alone and failed whenever the tank's differential step was held, centred at 1.07 V or at the solution's own 1.31 V | no |
| ff_cold start by `uic` from the search's solution, `.ic` nodes moved, search unbounded | took, but in CI the search ran its default 10 us with the tank started and the probe ran over 90 minutes until signoff stopped the bench (under three minutes in an earlier run whose search left the tank at rest) | no |
| same, search stopped at 20 ns, seeded with the coil resistors at 1 kohm | bias up (degeneration node 76.7 mV, as in cgm_bias alone at ff_cold), but tank common mode 0.84 V, center tap 1.86 V and the tank still rising through 3944 MHz at 40 ns, so the chip's lock voltage fell outside the window and the bench stopped | no |
| same at 25 ohm | warm-up 3969 to 3980 MHz, bench finished | yes |
| settling runs at 50 ps steps instead of 20 ps (phase step, tt) | 1.8 CPU minutes against about 4, trajectory within 8 ps of the 20 ps run, settling time 1.47 to 1.59 us, final error 2.5 to 6.8 ps, all far inside what is judged | yes |
