# Closing the loop

The loop bench (`benches/loop/loop.py`) measures the blocks it needs at its corner, fits a behavioural
oscillator and dividers, runs two settling runs on the transistor PFD, pump and filter, and then runs
ten reference cycles with every analog block as transistors. The wake bench is the same script with the
argument `wake`. It runs three reference cycles of the whole chip and carries the planted circuit faults.

## Ten-cycle run

The whole-chip runs start warm from a snapshot, so that the tank, its bias network, the pump's bias and
the dividers are in their steady state when the pump first sees an error.

- Warm-up in lock. The chip starts from an operating point with VCTRL at the fitted lock voltage, EN
  high and a small differential step on the tank, so that the coil carries about the tank's peak
  current and the tank starts near its final amplitude. A 10 ns probe of the same deck (1.25 FB
  periods) checks that the `.ic` took and finds the first FB edge. The operating point can leave a
  detector output set, so REF's first edge (a 100 ps pulse at 50 ps) clears it, and the probe checks
  that UP and DN stay low from 0.55 ns to the first FB edge. VCTRL is then held until that edge.
  In the warm-up, REF has the same clearing pulse and then an edge 5 ps after each FB edge, one
  reference period apart, so the detector sees only a few picoseconds of error. An FB edge within
  0.5 ns of the clearing pulse takes the pulse's place. The run lasts 40 ns (26 ns in the wake bench,
  so that at least 16 ns follow the first FB edge) and stops eight times in its last 8 ns, and at each
  stop every node voltage and both coil currents are printed.
- Start where the operating point fails. Where Newton finds no operating point with the `.ic`
  (ff_cold), ngspice's transient search finds one that drops it. The probe and the warm-up then start
  by `uic` from that solution, with VCTRL, the filter's nodes, VBUF, the tank and the detector's
  outputs moved to their `.ic` values, and each coil inductor carrying the tank's peak current.
- The chip's own lock voltage. The oscillator deck measures each point 4 to 8 ns after its start, while
  the tank's bias network is still settling, and after its longer warm-up the whole chip runs 15 to
  21 MHz below that fit at the same VCTRL. The tank's frequency over the warm-up's last 8 ns, against
  the fit at the mean VCTRL of the same window, gives the chip's distance from the fit. The fit shifted
  by that distance gives the chip's lock voltage. Where the distance exceeds 1 MHz the warm-up runs
  again from that voltage, and the model takes the fit's slope there.
- Snapshot. The first stop at which FB is low and its next edge is at least 2 ns away is taken, so the
  detector is idle. The filter is then placed at rest at the chip's lock voltage: C1's node, VCTRL and
  the resistor's inner node are each shifted by their distance from it averaged over the last
  nanosecond, which keeps the tank's ripple on VCTRL.
- Restarts. Three decks restart from the snapshot in parallel, with `.ic` on every node, the coil
  currents set by `alter @l...[ic]`, and `tran ... uic`. The baseline keeps REF on FB and lowers EN in
  the first nanosecond, so the pump is off. The runs keep EN high and place REF's first edge 200 ps
  after (late_ref) or before (early_ref) the next FB edge, predicted from the warm-up. Every restart
  checks that VCTRL starts where the snapshot put it.
- The comparators are strobed as in operation: STROBE_Q every 12 ns, and STROBE_W once, in the middle
  of the cycles (the logic strobes it once a microsecond). The static logic levels (band, Q code, PD,
  PRESET, QLOAD) come through 1 kohm.

The figures, each printed on its own:

| Figure | Judged |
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
sign. The filter voltages are averaged over two 2 GHz periods (1 ns) before the first comparison and
before the eleventh, so the charge covers ten pump actions. hold_locked is 1 only if every row of the
table holds.

The model's prediction is `loopmodel.error_response` for the same start, taken as the span change of
a run with the pump less that of a run without it. The start holds the run's first error, the
baseline's frequency as a VCTRL offset (Kvco at lock), and the pump's own charge in lock. The last is
measured in the warm-up's final two cycles as the filter charge a cycle over Icp, less the error that
the detector saw, and printed as hold_pump_offset_ps (44 ps at tt). Without it the two runs differ by
the offset's sign: at tt the late-REF run moved 82.6 ps against a prediction of 100.7 ps, the
early-REF run 131.1 ps against 102.0 ps (29 %).

The wake bench runs the same warm-up and one run with REF late for three cycles. Its flag wake_wired
is 1 if the filter charge ratio is at least 0.5, the detector is idle before the first comparison, and
the FB edges move against the baseline with the model's sign by at least half of its prediction. The
last part makes the flag see the oscillator's control wiring as well as the pump's.

## Settling runs

Both settling runs keep the transistor PFD, pump and filter around the fitted oscillator and run
4.5 us with steps of at most 50 ps. The phase step starts 1 ns late at the lock voltage. The frequency step starts with FB on REF
and VCTRL 60 mV below the lock voltage. Each run must settle within 2 % of its step and hold for 1 us,
end within 20 ps of REF, and end with VCTRL within 2 mV of the lock voltage (settle_locked holds both).
The model runs from each run's first error and VCTRL offset, and step_agreement_pct is the worse of
max |e_run - e_model| over the step's size, which is the starting error for the phase step and the
model's largest error for the frequency step.

## Results at the chip's own lock voltage

These runs (`signoff sim signoff/easyquad.toml loop --corner C -j 3`, schematics) have every merged cell,
the pump's mirrors at 43 units, the warm start above with the snapshot placed at the chip's own lock
voltage, and the settling deck started with the detector's outputs low.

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

At tt every row is met. At ss_hot the late-REF run's span change is 23.5 % above the model's, against
20 %, and everything else holds. The model takes Kvco at the fitted lock voltage, while the chip runs
57 mV higher. At ff_cold the chip sits 21.3 MHz from the fit, its lock voltage 116 mV above the fitted one, and the warm-up still pulls in when the snapshot is taken: VCTRL drifts 7.66 mV over its last 8 ns, against 2 mV, and the early-REF run's span change is 21.1 % above the model's. Both misses are on the pending list. A warm start that begins at the chip's own lock voltage, and a model that takes Kvco where the chip runs, are the next steps.

The wake bench at tt (schematic, 404 CPU s) gives wake_wired 1: the chip sits 15.4 MHz from the fit,
the baseline 1.96 MHz from 4.000 GHz, the filter charge ratio is 0.94 and FB moves 15.8 ps against
13.7 ps in the model. The planted fault crossed_up_dn, applied to a copy, gives wake_wired 0 (charge
ratio -1.17, FB moving -18.9 ps against +13.4 ps, 597 CPU s).

## Results on the merged cells at the fitted lock voltage

The runs below came before the snapshot was placed at the chip's own lock voltage and before the
pump's mirrors went to 43 units. They show why the chip's lock voltage was needed.

These runs use the cells merged since the first cut: lcvco with a 7.5 mA flat tail, 15 um varactor
fingers and a larger bank unit (band 12 nearest 4.0 GHz at tt), cml2cmos with output keepers, clkcomp
with a native input pair and kickback cancellers, and the merged phaseinterp. Each run is `signoff sim
signoff/easyquad.toml loop --corner C -j 3` (or `wake --corner tt -j 1`) on the schematics, with the
warm start described above. The tt run still had the node-set fallback in place of the `uic` start,
which it did not need because its operating point converged, and the tt and ff_cold runs came before
the settling runs checked their start. All four of their settling decks started at their `.ic`.

The warm start now takes at every corner run, but the chip is not in lock at the fitted lock voltage.
At tt the pump-off baseline's ten FB periods span 329.9 ps more than 80 ns, so the whole chip runs
16.5 MHz below 4.000 GHz with VCTRL on the lock voltage that the oscillator deck fitted (within
0.03 MHz there). The warm-up held the loop with REF 5 ps after FB, and in its 40 ns the pump raised
VCTRL by 17.7 mV (the snapshot's shift back to the lock voltage), which covers only 3.9 MHz, so the
warm-up was still acquiring. With the chip off frequency, the late-REF run's error runs through zero
(from -197.8 to +151.2 ps), its summed error is small and its charge ratio comes out at -0.11, while
the early-REF run (202.2 to 370.9 ps) agrees with the model within 0.9 % and has a ratio of 1.14.

| Figure, loop bench at tt | Value |
|---|---|
| band, lock voltage, Kvco at lock (window) | 12, 0.7473 V, 223.0 MHz/V (197.6 to 227.3) |
| lock point fit on the oscillator deck | 0.031 MHz |
| Icp up and down, R, C1, C2 | 148.0 and 149.4 uA, 10.00 kohm, 80.41 pF, 3.88 pF |
| phase step: settling time, final error, final VCTRL against lock, gap to the model | 1.67 us, 7.2 ps, -0.004 mV, 2.7 % |
| frequency step: settling time, final error, final VCTRL, gap to the model | 2.53 us, 8.5 ps, +0.012 mV, 6.3 % |
| VCTRL drift, warm-up's last 8 ns and baseline's ten cycles | 0.73 mV, 1.48 mV |
| baseline span of ten FB periods against 80 ns | +329.9 ps (16.5 MHz low) |
| VCTRL over the baseline before the pump acts, late and early | -0.13 mV, -0.11 mV |
| span change against the baseline, and the model's, REF late | +19.1 ps, +9.0 ps (111 %) |
| span change against the baseline, and the model's, REF early | -161.2 ps, -162.8 ps (0.9 %) |
| filter charge net of the baseline, and its ratio, REF late | +4.8 fC, -0.11 |
| filter charge net of the baseline, and its ratio, REF early | +512 fC, 1.14 |
| pump's charge in lock as an error | 45.0 ps |
| oscillator periods in every FB period | 32 |
| power | 42.7 mW |
| CPU | 1447.5 s (10.5 minutes of wall time) |

Rows at tt: power, lock_settle_typical, lock_settle, model_agreement and lock_point_fit are met;
lock_hold_typical and lock_hold are not (hold_locked 0).

At ff_cold (loop bench, schematic, 1746.9 CPU s, about 15 minutes of wall time) the operating point
with the `.ic` did not converge and the warm start took by `uic`. The figures follow the same
pattern, and hold_locked is 0.

| Figure, loop bench at ff_cold | Value |
|---|---|
| band, lock voltage, Kvco at lock (window) | 12, 0.8690 V, 181.6 MHz/V (154.1 to 187.1) |
| lock point fit on the oscillator deck | 0.048 MHz |
| Icp up and down, R, C1, C2 | 184.8 and 188.5 uA, 8.36 kohm, 70.89 pF, 3.60 pF |
| phase step: settling time, final error, final VCTRL against lock, gap to the model | 1.66 us, 6.6 ps, +0.003 mV, 2.9 % |
| frequency step: settling time, final error, final VCTRL, gap to the model | 1.95 us, 6.5 ps, +0.002 mV, 5.9 % |
| VCTRL drift, warm-up's last 8 ns and baseline's ten cycles | 6.63 mV, 0.83 mV |
| baseline span of ten FB periods against 80 ns | +402.1 ps (20.1 MHz low) |
| snapshot's shift of VCTRL to the lock voltage | -11.3 mV |
| FB-REF error, cycles 0 to 10, REF late and REF early | -207.4 to +201.8 ps, +192.6 to +429.1 ps |
| span change against the baseline, and the model's, REF late | +7.0 ps, +11.1 ps (36.8 %) |
| span change against the baseline, and the model's, REF early | -165.6 ps, -154.9 ps (6.9 %) |
| filter charge net of the baseline, and its ratio, REF late | +47.8 fC, -5.43 |
| filter charge net of the baseline, and its ratio, REF early | +685 fC, 1.12 |
| VCTRL over the baseline before the pump acts, late and early | -0.09 mV, -0.12 mV |
| pump's charge in lock as an error | 15.7 ps |
| oscillator periods in every FB period | 32 |
| power | 50.3 mW |

Rows at ff_cold: power, lock_settle, model_agreement and lock_point_fit are met, lock_hold is not.

At ss_hot the first run stopped before printing any figure: the frequency step's settling deck
started with VCTRL at 0 V (see the failures below). With the retry from node sets (loop bench, ss_hot,
schematic, 1387.7 CPU s, about 11.5 minutes of wall time) the warm start took from the `.ic`, and
hold_locked is 0 for the same reason as at tt.

| Figure, loop bench at ss_hot | Value |
|---|---|
| band, lock voltage, Kvco at lock (window) | 12, 0.7783 V, 250.3 MHz/V (183.2 to 266.3) |
| lock point fit on the oscillator deck | 0.022 MHz |
| Icp up and down, R, C1, C2 | 119.0 and 120.2 uA, 11.98 kohm, 90.38 pF, 4.01 pF |
| phase step: settling time, final error, final VCTRL against lock, gap to the model | 1.66 us, 0.9 ps, -0.033 mV, 1.9 % |
| frequency step: settling time, final error, final VCTRL, gap to the model | 3.26 us, 13.7 ps, +0.132 mV, 2.9 % |
| VCTRL drift, warm-up's last 8 ns and baseline's ten cycles | 1.73 mV, 1.48 mV |
| baseline span of ten FB periods against 80 ns | +289.8 ps (14.5 MHz low) |
| snapshot's shift of VCTRL to the lock voltage | -13.0 mV |
| FB-REF error, cycles 0 to 10, REF late and REF early | -199.4 to +113.7 ps, +200.6 to +333.6 ps |
| span change against the baseline, and the model's, REF late | +23.3 ps, +9.5 ps (144.7 %) |
| span change against the baseline, and the model's, REF early | -156.8 ps, -156.8 ps (0.06 %) |
| filter charge net of the baseline, and its ratio, REF late | -5.2 fC, 0.08 |
| filter charge net of the baseline, and its ratio, REF early | +415 fC, 1.23 |
| VCTRL over the baseline before the pump acts, late and early | -0.10 mV, -0.09 mV |
| pump's charge in lock as an error | 63.5 ps |
| oscillator periods in every FB period | 32 |
| power | 36.6 mW |

Rows at ss_hot: lock_settle, model_agreement and lock_point_fit are met, lock_hold is not.

Wake bench at tt (schematic, 481.4 CPU s, about 6.5 minutes of wall time): wake_wired is 1. The
FB-REF error goes from -196.0 to -83.6 ps over the three cycles, the filter charge net of the baseline
is -61.0 fC (0.86 of Icp times the summed error), and FB moves 11.1 ps against the baseline, against
10.0 ps in the model. The baseline runs 16.9 MHz low, as in the loop bench.

The planted fault crossed_up_dn, applied to a scratch copy and run through the same wake bench at tt
(489.1 CPU s), fails the row by its judgment: wake_wired is 0, with a filter charge of +82.0 fC (ratio
-1.13) and FB moving -14.5 ps against a prediction of +9.9 ps.

The oscillator deck and the whole chip disagree on the tank. Over the baseline's last 20 ns the chip's
tank ran at 3.9843 GHz with a differential amplitude of 1.172 V and a common mode of 1.031 V, against
4.0000 GHz, 1.145 V and 1.007 V on the oscillator deck at the same VCTRL. VCTRL in the chip carries
46 mV peak to peak of the tank's ripple, while the deck drives it from a source. Which of these moves
the frequency has not been found, and the offset is open.

## Results on the first-cut cells

Loop bench at tt on the schematics, with the merged interpolator units (`signoff sim ... loop --corner tt
-j 3`): every lock row is met, in 20.4 CPU minutes (9.1 minutes of wall time).

| Figure | Value |
|---|---|
| baseline span of ten FB periods against 80 ns | +27.5 ps (the whole chip 1.38 MHz below 4.000 GHz) |
| VCTRL drift, warm-up's last 8 ns and baseline's ten cycles | 0.47 mV, 0.95 mV |
| VCTRL over the baseline before the pump acts, late and early | -0.16 mV, -0.17 mV |
| FB-REF error, REF late, cycles 0 to 10 | -198.7 to -88.6 ps |
| FB-REF error, REF early, cycles 0 to 10 | +201.3 to +97.7 ps |
| span change against the baseline, and the model's, REF late | +82.6 ps, +72.8 ps (13.5 %) |
| span change against the baseline, and the model's, REF early | -131.1 ps, -129.9 ps (0.9 %) |
| filter charge net of the baseline, and its ratio to Icp times the summed error, REF late | -186 fC, 0.82 |
| filter charge net of the baseline, and its ratio, REF early | +313 fC, 1.26 |
| pump's charge in lock as an error | 43.8 ps |
| oscillator periods in every FB period | 32 |
| phase step: settling time, final error, final VCTRL against lock, gap to the model | 1.59 us, 6.7 ps, -0.01 mV, 2.4 % |
| frequency step (VCTRL 60 mV low): settling time, final error, final VCTRL, gap to the model | 2.38 us, 8.7 ps, +0.01 mV, 4.9 % |
| power | 31.8 mW |

Wake bench at tt on the schematics: wake_wired is 1, in 5.6 CPU minutes (4.5 minutes of wall time).
The FB-REF error goes from -222.9 to -194.4 ps over the three cycles (REF is placed from a single FB
period in the short warm-up, hence the first error of -223 ps), the filter charge net of the baseline
is -87.9 fC (0.91 of Icp times the summed error), and FB moves 18.9 ps against the baseline, against
17.2 ps in the model.

The planted fault crossed_up_dn (UP and DN crossed at the pump) fails the wake row at tt by its
judgment: the filter charge is +112.1 fC (ratio -1.12) and FB moves -22.8 ps against a prediction of
+17.1 ps. Before the detector's outputs were given an `.ic`, the same fault stopped the wake bench at
its warm start instead: the operating point with the pump enabled did not converge, so the row failed
unmeasured.

A slip in the VCTRL wiring was run once outside CI, with the oscillator's control pin of
easyquad_analog on VMID in a scratch copy of the schematic (wake bench, tt). The row fails: wake_wired
is 0. The filter charge alone would have passed it (-98.4 fC, ratio 1.04), because the pump and filter
still work, but FB moves only 0.03 ps against the baseline where the model expects 16.5 ps, and the
baseline runs 5.4 MHz low with the tank on VMID. That is why the flag judges the FB edges as well.

The loop bench's figures above come from the commit before that `.ic` was added. The wake bench's
figures did not change with it.

At ss_hot (loop bench, schematic, 21.3 CPU minutes) hold_locked is 0. The pump-off baseline's ten FB
periods span 89.7 ps less than 80 ns, so the whole chip runs 4.49 MHz above 4.000 GHz at the lock
voltage fitted on the oscillator deck, and VCTRL drifted 5.07 mV over the warm-up's last 8 ns (the
snapshot shifted VCTRL by -40 mV to the lock voltage). Counts (32), charge ratios (0.83 late, 1.49
early), span change against the model (20.0 % late, 2.2 % early) and the step before the pump acts
(-0.11 and -0.08 mV) hold. The cause of the frequency offset (the oscillator deck and the whole chip
disagree at ss_hot by more than at tt) and of the drift (the warm-up may be too short at that corner)
has not been found, and both are open. The settling runs and the model agreement
(4.5 %) pass. ff_cold was not run with this version of the bench.

## Steps

The steps below were taken in this order, at tt on the schematics.

- Behavioural oscillator and dividers, transistor cgm_bias, pfd, chargepump and loopfilter, started
  1 ns late at VMID: locked. The first run settled in 2.14 us against 2.10 us in the linear model, with
  an earlier oscillator cut (band 16 nearest 4.0 GHz). The same run on the final cells settles in
  0.87 us against 0.79 us.
- Oscillator on transistors (lcvco, coil_pi, cmldiv2 and four cml2cmos as its load), swept in 50 mV
  steps and fitted: the fitted lock voltage gives 4.000 GHz within 0.04 MHz when run again.
- Oscillator, divider, converters and tspcdiv16 on transistors with the pump held off: every FB period
  held 32 oscillator periods, but the oscillator ran at 3.988 GHz instead of 4.000 GHz. See the first
  failure below.
- Everything on transistors with the pump enabled: 32 periods in every FB period in both runs, but the
  charge test failed. See the second failure below.

- KLU and the merged interpolator units (phaseinterp with each bit's units as one instance with mult).
  The ten-cycle deck of the earlier bench, with REF 200 ps late, was run before and after both changes
  on the same start at tt: the eleven FB edges agree within 2e-5 ps, the pump charge is -49.586 fC in
  both and the filter charge 75.074 fC in both. The run took 604 CPU seconds before and 329 after
  (1.84 times faster), both measured with other benches running on the machine.

The oscillator, divider, converters and TSPC divider were swapped in as one group, not one at a time,
because a behavioural divider behind a transistor tank needs a counter that ngspice offers only as
XSPICE digital models, whose bridges add their own delays.

## Failures

- Oscillator 12 MHz low in the full chip. The levels above the cells carry 10 fF wire estimates on each
  tank node on its way to the divider (easyquad_analog and quadcore), which the oscillator measurement
  did not have, so the band was fitted to a tank with 20 fF less on each side. Fix: the oscillator decks
  now add the levels' wire estimates, read from their netlists.
- Ten-cycle charge of the wrong sign in the late-REF run. The charge was taken from the filter's
  capacitor voltages, and the filter also receives charge from the tank: its common mode falls by about
  0.26 V as the warm start settles, and the varactor wells (0.9 pF on VCTRL) pass that step into VCTRL.
  A first fix integrated the pump's drain currents instead, which no longer exercised the wiring from
  pump to oscillator (design review R17). Fix: the warm start from a snapshot, the filter placed at
  rest, and the filter charge taken net of a baseline from the same snapshot.
- No warm start at ff_cold, first cut. The operating point of the whole chip did not converge at
  ff_cold, and ngspice's transient fallback found one that ignores the `.ic`. Fix at the time: a short
  probe of the deck checks VCTRL and the tank at its first point. Where the `.ic` was dropped, the node
  voltages of ngspice's own initial solution were passed back as `.nodeset`, and Newton then converged
  with the `.ic` in place.
- No warm start at ff_cold, merged cells. The node sets no longer helped ("the warm start did not
  take, even from the node sets of ngspice's own solution"). The transient search now ends with DN
  set, so VCTRL sits at 0 V and the tank rests at 1.31 V, against a running common mode of 1.07 V.
  Single operating points of the ff_cold probe deck showed the cause: with the node sets moved to the
  `.ic` values, Newton converged with the `.ic` on VCTRL alone, and failed whenever the tank's
  differential step was held, centred at 1.07 V or at the solution's own 1.31 V. Fix: the start by
  `uic` described above, which needs no operating point with the step held.
- Settling run started off its `.ic` at ss_hot. The frequency step's deck did not converge at ss_hot
  with VCTRL held at 60 mV below the lock voltage, and the transient search that ngspice falls back to
  dropped the `.ic` and started VCTRL at 0 V. Nothing checked the start, so the run slipped cycles and
  failed on a symptom. Fix: the settling run checks that VCTRL starts within 2 mV of its `.ic`.
  Where it does not, the deck runs once more with node sets from ngspice's own solution, with VCTRL,
  the filter's nodes and VBUF at the starting voltage and the oscillator's phase at its `.ic`. At
  ss_hot Newton then converged by dynamic gmin stepping and VCTRL started at 0.7183 V.
- No snapshot in the wake bench. With its 16 ns warm-up the wake bench stopped with "no snapshot of the
  warm-up lies between FB edges" at tt, because the first FB edge came at about 8.6 ns and the stops
  from 8 to 15 ns then had fewer than two FB edges before them and none after. Fix: a 26 ns warm-up.
- No FB edge in the probe, merged cells. At tt, ss_hot (loop) and tt (wake) the bench stopped with
  "no FB edge in the first 2.5 ns of the warm start". FB has an 8 ns period and the divider starts in
  an arbitrary state, so the 2.5 ns probe held an edge only by chance. In the tt probe FB stayed high
  throughout, DN rose at once from the operating point and pulled VCTRL from its `.ic` of 0.747 V to
  0.659 V, and the warm-up would have seen the same pull until its first REF edge. Fix: the 10 ns
  probe with REF's clearing pulse. In the tt probe (loop bench, schematic) the first FB edge came at
  8.61 ns. VCTRL, averaged over 1 ns, rose to 0.765 V in the first nanosecond as the tank started (the
  wells' charge, see below) and then stayed within 2.5 mV of 0.769 V until that edge.
- Whole chip 14 to 21 MHz below the fit. With the snapshot at the fitted lock voltage the pump-off
  baseline ran 16.5 MHz low at tt, 14.5 at ss_hot and 20.1 at ff_cold, and the late-REF runs crossed
  zero error (tables above). The oscillator deck measures each point 4 to 8 ns after its start, and
  another run of band 13 at tt found the tank still moving after 100 ns (settled at 3969.3 MHz where
  the deck's method reads 3986.9 MHz). Fix: the snapshot's filter is placed at the chip's own lock
  voltage, found from the warm-up's tank against the fit. A second warm-up from that voltage was tried
  and dropped: at tt it left a warm-up drift of 2.08 mV against 2 mV, and at ss_hot the late-REF gap
  grew to 27.7 %.
- Settling deck without an operating point, 43-unit pump. At ss_hot the frequency step's deck found no
  operating point even from node sets, and a `uic` start from ngspice's own solution gave a trajectory
  122 % away from the model. Fix: the deck sets UP and DN low (and their complements high) by `.ic`,
  as the whole-chip deck does, and Newton then converges by dynamic gmin stepping.
- `print v(vlo)` printed nothing after an operating point, because `.save` limited the vectors kept. The
  three ladder voltages are now saved too.
- An `.ic` on the divider outputs alone charged the converters' coupling capacitors and skewed their
  first cycles (found in the converter design deck). The restarts set every node, so both plates of
  every capacitor keep their snapshot voltages.
- `snsave` and `snload` were tried first for the snapshot. ngspice 45 restores a snapshot only with the
  default solver (a snapshot saved or loaded with KLU ended in a segmentation fault in a small LC test),
  which would give up KLU's speed in the three longest runs. The `.ic`, `alter` and `uic` restart keeps
  KLU, and in the same LC test it ended 3 ns later within 0.01 % of the run without a restart.
- VCTRL after the snapshot. With only the tank, bias and dividers settled, VCTRL still relaxed by
  about 10 mV over 60 ns (tt): the tank's start steps the wells' charge onto C2, which shares it with C1
  through R (R C1 C2 / (C1 + C2) is about 33 ns). Setting VCTRL to the lock voltage from a single
  printed point gave an 8 mV step in the first nanoseconds, because VCTRL carries several millivolts of
  the tank's ripple. Fix: the filter nodes are shifted by their 1 ns averages, as described above.
- Settling runs at 20 ps steps took about 4 CPU minutes each. At 50 ps the phase step at tt took
  1.8 CPU minutes, its trajectory stayed within 8 ps of the 20 ps run, its settling time moved from
  1.47 to 1.59 us and its final error from 2.5 to 6.8 ps, all far inside what is judged.
- Pump enabled after the snapshot. With EN low through the warm-up and raised just before the first
  REF edge (REF held low, one REF edge to clear DN, EN raised while UP and DN were low), the pump's
  sources took about 60 ns to settle: the UP switch passed up to +50 fC a cycle and the DN switch -6 fC
  in a run with REF 200 ps late, and the filter charge came out at -0.18 of Icp times the summed error
  (the wrong sign).
- Pump enabled early with REF taken from FB through 50 ohm. The operating point with EN high did not
  converge with the merged interpolator netlist (gmin and source stepping failed). With EN raised
  0.5 ns into the warm-up instead, the pump's sources were still settling at 36 ns and passed up to
  52 fC a cycle at no error. Fix: EN is high in the operating point, with REF a source (which
  converges), and REF's edges are placed on FB's from the probe's first FB edge, which holds the loop
  in lock through the warm-up. The baseline turns the pump off by EN, which takes effect in a few
  nanoseconds because the pump's off devices are strong.
- Loop bench timed out at ff_cold in CI. The probe's operating point did not converge at ff_cold (band
  12), and ngspice fell back to its transient search, which runs 10 us by default. The tank started
  during the search, and the probe ran for over 90 minutes until signoff stopped the bench. The same
  fallback had finished in under three minutes in an earlier run whose search left the tank at rest.
  Single operating points of the probe deck failed by Newton, gmin and source stepping alike, with or
  without any `.ic`, with node sets on every bias node from cgm_bias's own operating point, with
  `rshunt` and with more iterations. Fix: every chip deck stops the search at 20 ns, which is too short
  for the bias to start, so the uic start is seeded by a separate 10 ps run whose search has both coil
  series resistors raised to 25 ohm (tank Q about 0.25, about 0.1 V of DC drop). That tank cannot
  oscillate, the search ends in about a minute with the bias at its own operating point, and the tank,
  filter and detector nodes are then moved to their `.ic` values as before. A first try at 1 kohm also
  brought the bias up (degeneration node 76.7 mV, as in cgm_bias alone at ff_cold), but it left the
  tank's common mode at 0.84 V and the center tap at 1.86 V, and the warm-up's tank was still rising
  through 3944 MHz at 40 ns, so the chip's own lock voltage fell outside the window and the bench
  stopped. At 25 ohm the warm-up ran 3969 to 3980 MHz and the bench finished (loop bench, ff_cold,
  schematic, 2546 CPU s with the machine loaded).
- Detector not clear in the probe, repaired interpolator. At ss_hot the operating point of the chip
  with the R22 interpolator left FB low and the detector clear, so REF's clearing pulse set UP, which
  stayed high for 1.4 ns until the first FB edge. Fix: the bench drops the clearing pulse where the
  probe shows that the detector started clear (no output high before the pulse, DN not set before the
  first FB edge), and checks in the warm-up that no detector output rises before that edge.
