# Quad bench

The quad bench (`benches/quad/quad.py`, bench `quad`) runs quadcore with quaddet and clkcomp on transistors while the quadrature loop of the logic trims the Q code, and measures the quadrature error from the output waveforms. It runs at the three corners and at -40, 27 and 125 C, and with ten mismatch samples at tt. A run that settles at tt or ff_cold ends at 108 ns of simulated time, and the runs below took 271 to 533 CPU s each.

## The deck

| Part | In the deck |
|---|---|
| Oscillator | two 4 GHz sines of the tank's mean level and amplitude (0.96 V, 0.425 V per side, from the lcvco note at tt) behind 100 ohm on each side, as in the conv bench |
| Bias | the cgm_bias cell, powered up from the operating point |
| quadcore | the level as netlisted (the schematic until the drawn leaf cells replace it), with its own wire estimates |
| Next stages | each of CLK_I and CLK_Q drives the lane spine (200 fF and a kit clkbuf_8 with 20 fF behind it), CLK2G_FB drives tspcdiv16, with the analog top's wire estimates on CLK2G_FB and FB |
| Detector | quaddet on CLK_I and CLK_Q, clkcomp on AVGP and AVGN, wired as in easyquad_analog |
| Logic | `rtl/quad_loop.sv` with the `sync_bit` synchroniser on q_sign, under `benches/quad/quad_logic.sv`, in Icarus through ngspice's d_cosim |
| Logic outputs | dac_bridge with 100 ps edges, then two kit inverters for STROBE_Q and 1 kohm with 5 fF for QS4..QS0 and QLOAD |
| Start state | both capture registers on wrong codes, both poles of each detector average at mid-supply (.ic, see below) |
| Simulator | trapezoidal, KLU, reltol 2e-3, chgtol 1e-13, time step at most 10 ps |

## Start state and design review R13

quadcore ties the I unit's code pins to 16 inside the level, and both units take QLOAD. No port can therefore give the I unit a wrong code, and a toggle of QLOAD while the pins carry a wrong code loads 16 into I. The bench sets both capture registers through .ic at the operating point instead: I holds code 3 and Q code 4. The .ic covers every node of each bit's register loop and of its forwarding latches, as named in the phaseinterp schematic (`REGISTER_NODES` in quad.py), so the operating point is consistent and the registers keep their codes until the first load. The logic bench starts the registers at I 3 and Q 28.

The two codes are one step apart because the detector must not start far from its level at code 16. In a trial with Q at 28 (the first 40 ns of the deck with plain ngspice, first load at 19 ns), the detector rose to +440 mV just after the first load and still read +200 mV 18 ns after it, so the first decisions of the bench's short settle count were taken on the start and not on the codes. The chip waits four decisions of 32 ns after each load, which covers that recovery.

At the loop's first load both units must move to code 16. The bench reads the delay of each output's fundamental over the start window (2.5 ns to the first load) and over the first hold of code 16, and prints the change (`start_shift_i_ps`, `start_shift_q_ps`). It fails when either output moves by less than 0.4 ps a code in the expected direction (the smallest mean step of the pi bench is 0.61 ps, at ff_cold). A unit whose LOAD is not wired keeps its start code, and the run then fails. The .ic names follow the schematic, so the extracted units must carry the same net names. ngspice only warns about an .ic on a node that does not exist, so the bench fails on that warning.

## How the loop acts

The logic runs in the transient itself. clk_sys is a 6 ns clock in the bench, so the strobe toggles every cycle and the comparator is strobed every 12 ns. The wrapper sets the loop's configuration inputs to a run length of two, two settle decisions and a trial interval of 256 decisions, and ties enable high and override low. The synchroniser delays each decision by two cycles, so the loop reads the strobe of three cycles earlier. Two ignored decisions therefore cover the strobe that sees the old code and the one at the load itself, and the first counted decision is taken 12 ns after the load. A code can move every 48 ns.

The run goes as follows:

- Reset is held over the first clock edge (0.2 ns) and released at 0.5 ns. The loop loads code 16 into both units with its first toggle (12.3 ns), as in every start.
- The loop then searches with runs of two equal signs and flags settled when a move reverses the previous one, holding the upper code of the pair.
- ngspice stops when the wrapper's `done` rises: settled, and the held code on the pins is the one last loaded, one clk_sys cycle after its toggle. A reversal downward holds the current code, so the run ends at the decision itself.
- The wrapper gives up when the loop asks for a third move without settling, or when thirteen strobes have passed since the first load (`gave_up`), and the bench then fails. Two moves and the reversal that settles the loop reach a null up to two codes from 16, as the 200 ns stop of the first version did. Either limit ends such a run at 168 ns. The strobe count also ends a run whose signs keep alternating, so that no run of two equal signs comes. A stop at 200 ns remains as a backstop.

| Setting | Bench | Chip |
|---|---|---|
| clk_sys | 6 ns | 16 ns (62.5 MHz) |
| Strobe interval | 12 ns | 32 ns |
| Run length, settle decisions | 2, 2 | 4, 4 (reset values) |
| First counted decision after a load | 12 ns | about 100 ns |
| Start | registers at I 3, Q 4 from the operating point, loop from reset | registers at their power-up codes, loop after calibration |
| End | at `done`, or at the give-up count | runs on (tracking, trial of the code below) |

## Measurements

Every figure comes from the waveforms. The code in effect is the word on QS4..QS0 at each QLOAD toggle, and it holds from 3 ns after the toggle (two TSPC flip-flops and the capture, with margin) to the next toggle.

- The error of a code is the lag of CLK_Q's fundamental behind CLK_I's, less 90 degrees. Both fundamentals are taken by one DFT at 2 GHz over the whole periods that fit in the code's last window (at least four), on a uniform resampling of the record.
- `error_untrimmed_deg` is the error during the first hold of code 16, with both units at 16 (the signed value and the value in ps are printed beside it). `error_at_start_deg` is the error in the start window.
- `error_deg` is the worse of the settled code and the code below it, which are the two codes of the final dither pair. Both are always visited. `settled_code` and each code's error are printed.
- The detector is read over the 1 ns before the last strobe of each code's longest window. `detector_asymmetry_mv` is AVGP-AVGN at zero skew, interpolated between the pair's two codes against their measured errors, and `detector_slope_mv_per_ps` is the slope between them. `detector_common_mode_v` is the mean of AVGP and AVGN there, and `detector_ripple_mv` the larger peak-to-peak difference.
- `detector_error_deg` is the asymmetry plus half the ripple, divided by an ideal detector's slope at the supply (14.4 mV/ps at 1.8 V, 13.7 mV/ps at 1.71 V). Row quad_detector_asymmetry holds it to the 0.2 degree share of the budget.

The Q skew case (design review R2) runs once, in the point at tt and 27 C without mismatch, which the skew row shares with the other rows through its `at`. From the main run's pair it places the null and the step, and reruns the whole search with a capacitor on one output that moves the null to 0.1 step above the lower code, so that the upper code is the worse one. The capacitor is sized from the outputs' edge rate with an effective load of 480 fF on each output (twice the spine estimate, from where the first runs' nulls landed), so the placement is approximate. `skew_null_from_code_steps` gives where the null landed and `skew_error_deg` (row quad_skew_trimmed) the error of its pair.

The measurement code is `benches/quad/quad_measure.py`, with unit tests in `tests/test_quad_measure.py`.

## Run time

The first version of the bench (branch quadpath, 082d96d) took 609.9 CPU s for its main run at tt and 27 C and 1179.3 s with the skew case (`signoff sim signoff/easyquad.toml quad --corner tt --at temp=27 -j 1`, schematic, this branch's interpolator and detector). It ran to 129.1 ns, loaded 28 16 15 16 and settled at 115.1 ns. The budget is 5 CPU minutes a point and 95 for the 19 runs.

To find where the time goes, we ran the first 30 ns of that deck with plain ngspice (signoff's .spiceinit, `rusage all`) at several settings. The error is read over 22.5 to 29.5 ns, with both units at code 16.

| Setting | Accepted points | Rejected points | Iterations | CPU s | Error at code 16 (deg) |
|---|---|---|---|---|---|
| as built: reltol 1e-3, chgtol 1e-14, step at most 10 ps | 4415 | 1605 | 23095 | 169 | -0.177 |
| step at most 20 ps | 4404 | 1632 | 23134 | 169 | -0.181 |
| gear | 6642 | 2532 | 33604 | 231 | +0.033 |
| reltol 2e-3 | 3451 | 545 | 16449 | 131 | -0.172 |
| reltol 2e-3, trtol 14 or itl4 30 | 3451 | 545 | 16449 | 88, 113 | -0.172 |
| reltol 5e-3 | 3144 | 69 | 13489 | 94 | -0.010 |
| reltol 2e-3, chgtol 1e-13 (kept) | 3118 | 0 | 13628 | 90 | -0.181 |
| reltol 3e-3, chgtol 1e-13 | 3118 | 0 | 13467 | 86 | -0.181 |
| reltol 2e-3, chgtol 1e-13, step at most 15 ps | 2129 | 11 | 10459 | 70 | -0.051 |
| reltol 2e-3, chgtol 1e-13, step at most 20 ps | 1706 | 187 | 9459 | 63 | +0.211 |

What the runs show:

- Device evaluation is 120 s of the 153 s transient as built (factor 12 s, solve 3 s), so the circuit's size sets the cost of each iteration, and the Icarus model and the bridges share the rest. We did not time them apart.
- The step as built is set by the charge tolerance and not by the 10 ps limit, with one point in four rejected. With chgtol 1e-13 the step runs at its limit, no point is rejected, and the iterations fall to 0.59 of those as built. A longer limit moves the error by 0.13 degree or more.
- CPU figures of identical runs differ by up to 50 % with the machine's load (88 and 113 s for the same 16449 iterations), so the iteration counts are the better measure.

The run itself is shorter too. The first load comes at 12.3 ns instead of 19 ns, the run ends at `done` instead of 14 ns after settled (108.3 ns against 129.1 ns at tt, 27 C), and a run that can't settle ends one cycle after the load of its third move, at 168 ns, instead of at 200 ns. The search always needs at least a move and a reversal, 96 ns from the first load.

The skew case is a second transient of the whole search. The skew row used to run as a point of its own at tt, so the first version ran the skew case twice. With `at = {temp = [27]}` it shares the point at tt and 27 C.

To check the tolerances, the bench ran the tt, 27 C point (main run only) once with reltol 1e-3 and chgtol 1e-14 (the environment variables QUAD_RELTOL and QUAD_CHGTOL of quad.py) and once as committed, before the .ic on the detector's first poles was added. Both loaded 16 17 and settled at 108.3 ns.

| Figure | reltol 1e-3, chgtol 1e-14 | As committed | Difference |
|---|---|---|---|
| Error at code 17, row quad_trimmed's figure (deg) | +0.736 | +0.696 | 0.040 |
| Error at code 16 and untrimmed (deg) | -0.170 | -0.119 | 0.052 |
| Start shift of CLK_I, CLK_Q (ps) | 16.23, 15.04 | 16.02, 14.85 | 0.21, 0.19 |
| Detector asymmetry (mV) | -19.1 | -21.2 | 2.1 |
| CPU s | 472.9 | 248.2 | |

The row's figure moves by 0.040 degree. The error at code 16 moves by 0.052 degree, just over the 0.05 degree we aimed for, and we kept the setting because a 15 ps step limit already moves the error by 0.13 degree.

## Budget

The nine points and ten samples below took 8153 CPU s in all (136 minutes, user and system of the whole `signoff sim`, 50.6 minutes of wall time at three runs at a time), against the architecture's 95 minutes for the bench, and 271 to 533 s a run. The tt, 27 C point took 591.5 s with its skew case (307.0 s for the main run). Six runs did not settle and ran to their limit, 168 ns or 200 ns. On a less loaded machine (load average near 7) the tt, 27 C point of an earlier commit (before the .ic on the detector's first poles) took 248.2 s for its main run and 547.1 s with the skew case. After the sweep, four points ran again with the committed bench at a load of 3 to 5 (`signoff sim signoff/easyquad.toml quad --corner tt,ff_cold --at temp=27,125 --samples 0 -j 3` with the block below added for the run, 1858 CPU s and 13.4 minutes of wall time in all). Every error, shift and detector figure came out the same as in the sweep, and the CPU times were:

| Point | CPU s |
|---|---|
| tt, 27 C, main run and with the skew case | 347.0, 646.6 |
| tt, 125 C | 289.7 |
| ff_cold, 27 C | 408.4 |
| ff_cold, 125 C, given up after thirteen strobes at 168.3 ns | 507.8 |

The bench is over its budget at either load. It is therefore left out of the configuration's [[bench]] list, and `bench-quad` stays on the pending list with these figures. The runs above used this block, which goes back into signoff/easyquad.toml once the bench fits:

```
[[bench]]
name = "quad"
command = "python3 benches/quad/quad.py"
cell = ["cgm_bias", "cmldiv2", "cml2cmos", "phaseinterp", "tspcdiv16", "quaddet", "clkcomp"]
minutes = 30
```

## Results

All figures below are from one run of `signoff sim signoff/easyquad.toml quad -j 3` over the nine points and ten samples, on the schematics of this branch (phaseinterp after the R22 repair, quaddet after the R26 repair), with the bench's [[bench]] block in the configuration (see Budget). The sweep ran the version of commit b02454f. The wrapper's strobe count and the CPU line of a failed run came during the sweep, so ff_cold 125 C ran to the 200 ns backstop, and ss_hot -40 C printed no CPU figure (its ngspice process had used about 400 s by ps when it ended). In that version a run that did not settle failed before its start check, so the start shifts and the errors of each code of those six runs were read afterwards from their records with the committed measurement code, which now checks the start first. Errors are in degrees, the detector difference in mV and CPU in seconds (user and system of the bench and its simulators, three runs at a time on a machine with a load average of 7 to 10 on its 8 cores). "Start shift" is the change of each output's delay at the first load, from codes 3 and 4 to 16.

| Point | Codes loaded | Start shift I, Q (ps) | Error of the final pair's codes (deg) | error_deg | Untrimmed (signed) | Detector common mode (V) | Asymmetry (mV) | Ripple (mV pp) | Slope (mV/ps) | detector_error_deg | CPU main (s) | CPU point (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -40 C | 16 17 | 17.1, 15.7 | 17: +0.66, 16: -0.34 | 0.66 | -0.34 | 0.822 | -3.9 | 0.78 | 25.4 | 0.22 | 448 | 448 |
| tt, 27 C | 16 17 | 16.0, 14.9 | 17: +0.70, 16: -0.12 | 0.70 | -0.12 | 0.925 | -8.2 | 0.64 | 29.1 | 0.43 | 307 | 592 |
| tt, 125 C | 16 17 | 13.9, 12.9 | 17: +0.78, 16: -0.04 | 0.78 | -0.04 | 1.085 | -5.1 | 0.68 | 26.5 | 0.27 | 271 | 271 |
| tt, sample 1 | 16 15 14 15 | 15.8, 14.3 | 15: -0.79, 14: -1.64 | 1.64 | -0.41 | 0.936 | +32.5 | 0.75 | 30.5 | 1.64 | 490 | 490 |
| tt, sample 2 | 16 15 14 13 | 15.4, 14.4 | gave up at the third move; 16: +0.96, 15: +0.67, 14: -0.23, 13: -1.10; AVGP-AVGN +57, +49, +10 mV at 16, 15, 14 |  |  |  |  |  |  |  | 496 | 496 |
| tt, sample 3 | 16 15 16 | 15.2, 14.9 | 16: -0.25, 15: -0.52 | 0.52 | -0.42 | 0.929 | -2.3 | 0.59 | 15.7 | 0.13 | 346 | 346 |
| tt, sample 4 | 16 17 | 15.3, 14.3 | 17: +1.42, 16: +0.48 | 1.42 | +0.48 | 0.906 | -46.4 | 0.45 | 29.0 | 2.33 | 336 | 336 |
| tt, sample 5 | 16 15 14 15 | 15.9, 15.0 | 15: +0.18, 14: -0.68 | 0.68 | +0.51 | 0.918 | -3.5 | 0.85 | 28.8 | 0.20 | 459 | 459 |
| tt, sample 6 | 16 17 | 15.7, 13.4 | 17: +0.06, 16: -0.77 | 0.77 | -0.77 | 0.956 | +11.3 | 0.82 | 27.9 | 0.58 | 315 | 315 |
| tt, sample 7 | 16 17 | 15.5, 14.6 | 17: +0.35, 16: -0.59 | 0.59 | -0.59 | 0.942 | -0.4 | 0.60 | 31.5 | 0.04 | 287 | 287 |
| tt, sample 8 | 16 15 14 13 | 15.6, 14.2 | gave up at the third move; 16: +0.55, 15: +0.41, 14: -0.50, 13: -1.40; +44, +42, +6 mV |  |  |  |  |  |  |  | 469 | 469 |
| tt, sample 9 | 16 15 14 13 | 15.1, 14.7 | gave up at the third move; 16: +0.72, 15: +0.50, 14: -0.44, 13: -1.39; +54, +52, +14 mV |  |  |  |  |  |  |  | 497 | 497 |
| tt, sample 10 | 16 15 14 13 | 15.0, 14.2 | gave up at the third move; 16: +2.70, 15: +2.37, 14: +1.45, 13: +0.54; +95, +89, +52 mV |  |  |  |  |  |  |  | 511 | 511 |
| ss_hot, -40 C | 16 17 18 19 | 26.1, 24.4 | gave up at the third move; 16: +0.17, 17: +1.76, 18: +3.38, 19: +4.90; AVGP-AVGN -274, -205, -97 mV at 16, 17, 18 |  |  |  |  |  |  |  | about 400 | about 400 |
| ss_hot, 27 C | 16 17 18 | 24.1, 22.6 | 18: +3.29, 17: +1.70 | 3.29 | +0.18 | 0.996 | -194.0 | 1.34 | 60.5 | 10.25 | 509 | 509 |
| ss_hot, 125 C | 16 17 18 | 20.5, 19.1 | 18: +2.90, 17: +1.46 | 2.90 | +0.07 | 1.204 | -75.4 | 1.46 | 31.8 | 4.01 | 379 | 379 |
| ff_cold, -40 C | 16 17 | 9.2, 8.8 | 17: +0.47, 16: -0.11 | 0.47 | -0.11 | 0.926 | +5.0 | 0.74 | 17.8 | 0.26 | 404 | 404 |
| ff_cold, 27 C | 16 17 | 8.9, 8.2 | 17: +0.14, 16: -0.37 | 0.37 | -0.37 | 0.981 | +3.1 | 0.76 | 17.3 | 0.17 | 388 | 388 |
| ff_cold, 125 C | 16 15 14 | 8.7, 8.2 | alternating signs at 14 until the 200 ns backstop; 16: -0.16, 15: -0.41, 14: -0.90; AVGP-AVGN +20, +13, +1 mV |  |  |  |  |  |  |  | 533 | 533 |

The skew case at tt and 27 C placed 0.39 fF on CLK_Q for +0.055 ps (null at code 16.148, step 1.134 ps). The null landed 0.084 step above code 16, the search loaded 16 17 and settled on 17, the worse code of its pair, and skew_error_deg is 0.75 (17: +0.75, 16: -0.07).

What the figures show:

- Both capture registers start on their wrong codes and both take code 16 at the first load in every run: CLK_I moves by 8.7 to 26.1 ps over 13 codes and CLK_Q by 8.2 to 24.4 ps over 12 codes, in step with the mean step of each corner.
- At the three tt points and at ff_cold -40 and 27 C the loop moves once (16 to 17) and reverses, and error_deg is 0.37 to 0.78 degree. The untrimmed error is 0.04 to 0.37 degree there, and the detector's common mode 0.82 to 1.09 V.
- At ss_hot the detector reads -75 to -274 mV at the null, so the loop walks the Q code up by two or three steps. It settles 2.90 and 3.29 degrees from quadrature at 125 and 27 C and gives up at -40 C with code 19 at 4.90 degrees, although the untrimmed error is under 0.2 degree. The common mode reaches 1.20 V at ss_hot 125 C, above the comparator's 1.1 V, and is 0.77 to 0.79 V at ss_hot -40 C (read from that run's record at codes 16 to 18).
- At ff_cold 125 C the loop walked 16, 15, 14 and then read alternating signs at 14 until the 200 ns backstop. The rerun with the strobe count gave up at 168.3 ns with the same codes and start shifts.
- With mismatch the six samples that settled read -46.4 to +32.5 mV at the null and error_deg 0.52 to 1.64 degree. Samples 2, 8, 9 and 10 walked 16, 15, 14, 13 and gave up, with the detector still reading +6 to +52 mV at code 14, where Q already led by 0.2 to 0.5 degree in three of them. In those samples the 16 to 15 step is only 0.14 to 0.33 degree, the small carry step of row pi_step_uniform_low, so the loop needs one move more to cross the offset.
- The detector's figure at tt moved from -21.2 to -8.2 mV when both first poles were started at mid-supply, so the asymmetry read at the end of the first code's 45 ns window still carries some of the start. The row quad_detector_asymmetry is judged on it as read.

## Open problems

- The bench is over its budget as run: 271 to 533 CPU s a run under a load of 7 to 10 on 8 cores, 136 minutes in all against 95. A run that settles costs 108 ns of simulation, and the six that did not settle cost 168 to 200 ns each, about a third of the total. A detector within its budget would let those runs settle. A strobe faster than 12 ns or a step limit above 10 ps would shorten every run, but the first departs from the plan's bench and reads a less settled detector, and the second moves the error by 0.13 degree or more.
- The detector's offset decides where the loop stops at ss_hot and in the mismatch samples, and row quad_detector_asymmetry is open at every point but ff_cold 27 C (doc/notes/quaddet.md).
- The small 15 to 16 carry step of the interpolator (row pi_step_uniform_low) costs the samples that walk down from 16 one more move.

## Earlier runs

The first version of the bench started Q at code 28 through a QLOAD toggle during reset and I at its power-up code, stopped 14 ns after settled or at 200 ns, and ran with reltol 1e-3. On the interpolator before the R22 repair it settled at the tt points with error_deg 0.76 to 0.98 degree, at ff_cold -40 and 27 C with 0.27 and 1.00 degree, and not in 200 ns at ff_cold 125 C and at ss_hot 125 C, and the tt samples gave 0.49 to 2.29 degree with two samples not settled. On the repaired interpolator it gave 0.36 degree at tt and 27 C (detector asymmetry -2.3 mV), 3.43 and 2.87 degree at ss_hot 27 and 125 C with the detector at -170 and -75 mV at the null, and did not settle at ss_hot -40 C. Those runs took 300 to 1,385 CPU s each. The commit history of this file holds their tables.

## Problems met

- The first deck had no quadcore, because signoff's netlist holds only the leaf cells. The deck now includes the level from build/spice, as the loop bench does.
- With the loop's synchroniser, a settle count of one let the decision from the strobe at the load itself count, which still reads the old code. Two are needed at a 12 ns strobe.
- The quaddet offset in this bench is far larger than in its design deck (see doc/notes/quaddet.md).
- An early control section always resumed after its first stop, and a resume after the stop time started a second transient, in which the Icarus model can't run again ("This VVP simulation has already run"). The bench still fails on any second transient in the log, and the present deck never resumes.
- "XSPICE time is behind vtime" was printed by the first version when ngspice rejected a time step after the Icarus model had already advanced, with the model 0.06 to 0.08 ps ahead of ngspice. We accept this, because the logic samples q_sign only on clk_sys edges 6 ns apart. None of the runs above printed it.
- Reset released before the first clock edge left the logic unknown. The pins stayed low and the run went to 200 ns and failed with "QLOAD never toggles". We take it that d_cosim gives Icarus no falling edge of rst_n at time zero, so the asynchronous reset never ran. Reset is now held over the first edge, where the flip-flops take it synchronously.
- With Q started at code 28 and I at code 3, the detector charged to several hundred millivolts before the first load, and the bench's first decisions read that start (see Start state).
- With only AVGP and AVGN set at the operating point, the detector's first poles start at the rails, because the operating point holds the gate outputs there, and the ladder's slow mode then needs about 50 ns. Both first poles now start at mid-supply as well.
