# Quad bench

The quad bench (`benches/quad/quad.py`, bench `quad`) runs quadcore with quaddet and clkcomp on transistors while the quadrature loop of the logic trims the Q code, and measures the quadrature error from the output waveforms. It runs at the three corners and at -40, 27 and 125 C, and with ten mismatch samples at tt.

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

The bench probes only ports of quadcore, quaddet and clkcomp and nets of its own deck, so it runs unchanged on extracted leaf cells. Its only .ic is on AVGP and AVGN (mid-supply).

## How the loop acts

The logic runs in the transient itself. clk_sys is a 6 ns clock in the bench (62.5 MHz in the chip), so the strobe toggles every cycle and the comparator is strobed every 12 ns. The wrapper sets the loop's configuration inputs to a run length of two, two settle decisions and a trial interval of 256 decisions, and ties enable high and override low. The synchroniser delays each decision by two cycles, so the loop reads the strobe of three cycles earlier. Two ignored decisions therefore cover the strobe that sees the old code and the one at the load itself, and the first counted decision is taken 12 ns after the load. A code can move every 48 ns.

The run goes as follows:

- Reset is held from 0 to 8 ns. While it is held, the code pins carry 28, and at 2.5 ns the wrapper toggles QLOAD once, so the Q unit captures a wrong code.
- After reset the loop loads code 16 into both units with its first toggle (19 ns), as in every start.
- The loop then searches with runs of two equal signs and flags settled when a move reverses the previous one, holding the upper code of the pair.
- ngspice stops 14 ns after settled rises, or at 200 ns if it never does, which fails the bench.

The I unit's code pins are tied to 16 inside quadcore, and its LOAD is QLOAD, so no port can give it a wrong code. It starts from the power-up state of the operating point, and the preload toggle loads 16 into it. The I half of design review R13 is therefore not exercised on transistors. The logic bench covers it in the model (I 3, Q 28).

## Measurements

Every figure comes from the waveforms. The code in effect is the word on QS4..QS0 at each QLOAD toggle, and it holds from 3 ns after the toggle (two TSPC flip-flops and the capture, with margin) to the next toggle.

- The error of a code is the lag of CLK_Q's fundamental behind CLK_I's, less 90 degrees. Both fundamentals are taken by one DFT at 2 GHz over the whole periods that fit in the code's last window (at least four), on a uniform resampling of the record.
- `error_untrimmed_deg` is the error during the first hold of code 16, with both units at 16 (the signed value and the value in ps are printed beside it).
- `error_deg` is the worse of the settled code and the code below it, which are the two codes of the final dither pair. Both are always visited. `settled_code` and each code's error are printed.
- The detector is read over the 1 ns before the last strobe of each code's longest window. `detector_asymmetry_mv` is AVGP-AVGN at zero skew, interpolated between the pair's two codes against their measured errors, and `detector_slope_mv_per_ps` is the slope between them. `detector_common_mode_v` is the mean of AVGP and AVGN there, and `detector_ripple_mv` the larger peak-to-peak difference.
- `detector_error_deg` is the asymmetry plus half the ripple, divided by an ideal detector's slope at the supply (14.4 mV/ps at 1.8 V, 13.7 mV/ps at 1.71 V). Row quad_detector_asymmetry holds it to the 0.2 degree share of the budget.

The Q skew case runs once, at tt and 27 C without mismatch. From the main run's pair it places the null and the step, and reruns the whole search with a capacitor on one output that moves the null to 0.1 step above the lower code, so that the upper code is the worse one. The capacitor is sized from the outputs' edge rate with an effective load of 480 fF on each output (twice the spine estimate, see below), so the placement is approximate. `skew_null_from_code_steps` gives where the null landed and `skew_error_deg` (row quad_skew_trimmed) the error of its pair.

The measurement code is `benches/quad/quad_measure.py`, with unit tests in `tests/test_quad_measure.py`.

## Results

All figures below are from the quad bench on the schematics (phaseinterp as on this branch before the merge of the repaired unit, quaddet with p 5 um gates and C1 0.75 pF), run once with `signoff sim signoff/easyquad.toml quad -j 4` over the nine points and ten samples. The ss_hot points were rerun after the fix of the stop logic (see Problems met). The 125 C run finished, and the -40 and 27 C runs were stopped to free the cores for the runs on the repaired unit. Errors are in degrees, the detector difference in mV and CPU in seconds (user and system of the bench and its simulators, runs four at a time).

| Point | Codes loaded | Error of the final pair's codes | error_deg | Untrimmed (signed) | Detector common mode (V) | Asymmetry (mV) | Ripple (mV pp) | Slope (mV/ps) | detector_error_deg | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 28 16 15 16 | 16: -0.14, 15: -0.98 | 0.98 | -0.13 | 0.847 | +7.3 | 0.60 | 34.9 | 0.38 | 669 |
| tt, 27 C | 28 16 15 16 | 16: -0.01, 15: -0.86 | 0.86 | -0.05 | 0.960 | +29.4 | 0.69 | 32.0 | 1.49 | 625 |
| tt, 125 C | 28 16 15 16 | 16: -0.03, 15: -0.76 | 0.76 | -0.15 | 1.098 | +1.1 | 0.80 | 22.3 | 0.07 | 553 |
| ss_hot, -40 C | stopped before its end, no figure (see below) | | | | | | | | | |
| ss_hot, 27 C | stopped before its end, no figure (see below) | | | | | | | | | |
| ss_hot, 125 C | 28 16 17 18 19 | not settled in 200 ns; -16.4 to -20.6 deg at every code, AVGP-AVGN -0.81 to -0.89 V | | | | | | | | |
| ff_cold, -40 C | 28 16 17 | 17: +0.27, 16: -0.22 | 0.27 | -0.22 | 0.936 | -0.0 | 0.80 | 17.3 | 0.02 | 692 |
| ff_cold, 27 C | 28 16 15 16 | 16: -0.07, 15: -1.00 | 1.00 | -0.17 | 0.990 | +2.4 | 0.95 | 18.6 | 0.14 | 538 |
| ff_cold, 125 C | 28 16 15 14 13 | not settled in 200 ns | | | | | | | | |
| tt, sample 1 | 28 16 15 14 15 | 15: +0.49, 14: -0.39 | 0.49 | +1.25 | 0.943 | -23.6 | 0.71 | 29.9 | 1.20 | 632 |
| tt, sample 2 | 28 16 15 16 | 16: -1.65, 15: -2.29 | 2.29 | -1.61 | 0.969 | +128.5 | 1.89 | 58.3 | 6.47 | 389 |
| tt, sample 3 | 28 16 15 16 | 16: -1.37, 15: -2.21 | 2.21 | -1.49 | 0.961 | +50.1 | 0.84 | 27.7 | 2.53 | 368 |
| tt, sample 4 | 28 16 15 16 | 16: -0.00, 15: -0.78 | 0.78 | -0.04 | 0.965 | +25.7 | 2.13 | 52.7 | 1.34 | 302 |
| tt, sample 5 | 28 16 15 14 13 | not settled in 200 ns | | | | | | | | |
| tt, sample 6 | 28 16 17 18 | 18: -0.59, 17: -1.56 | 1.56 | -2.34 | 0.955 | +33.4 | 0.58 | 31.2 | 1.68 | 469 |
| tt, sample 7 | 28 16 15 14 15 | 15: -0.46, 14: -1.32 | 1.32 | +0.01 | 0.954 | +21.6 | 0.72 | 28.8 | 1.10 | 453 |
| tt, sample 8 | 28 16 15 16 | 16: -0.15, 15: -0.80 | 0.80 | -0.14 | 0.963 | +48.6 | 1.70 | 54.2 | 2.47 | 456 |
| tt, sample 9 | 28 16 15 16 | 16: -1.35, 15: -2.17 | 2.17 | -1.52 | 0.975 | +96.9 | 2.11 | 48.1 | 4.90 | 397 |
| tt, sample 10 | 28 16 15 14 13 | not settled in 200 ns | | | | | | | | |

The Q skew case ran twice at tt, because signoff runs the point once for the rows at the three temperatures and once more for the skew row. The main runs are the same, but the final window of code 16 ends at a slightly different moment, so the first placed the null at code 16.007 and the second at 15.997 (step 1.18 and 1.19 ps).

| Run | Load | Intended shift | Null landed | Codes loaded | skew_error_deg |
|---|---|---|---|---|---|
| tt, 27 C | 0.39 fF on CLK_I | -0.11 ps | 0.055 step above 16 | 28 16 15 16 | 0.90 (code 15) |
| tt, the skew row's run | 3.77 fF on CLK_Q | +1.07 ps | 0.46 step above 15 | 28 16 15 14 15 | 1.22 (code 14) |

Both loads moved the null by about half of what the edge-rate estimate gave, so the bench now sizes the load with twice the spine estimate (480 fF). The row quad_skew_trimmed is met in both runs, but neither run put the null within 0.1 step of a code. With the doubled estimate, the run on the repaired interpolator (below) placed 0.27 fF on CLK_Q for +0.038 ps, the null landed 0.090 step above code 16, and the loop settled on 16 after 28 16 15 16 with skew_error_deg 0.32 (code 15). That point took 1252 s with the skew case.

### On the repaired interpolator

After the merge of the repaired phaseinterp (branch pi7 at da55efd, two-cycle select and registered capture), the bench ran at tt, 27 C and at the three ss_hot points (`signoff sim ... quad --corner tt --at temp=27` and `--corner ss_hot`, schematic, four runs at a time). The tt samples, tt at -40 and 125 C and the ff_cold points were not rerun on it.

| Point | Codes loaded | Error of the final pair's codes | error_deg | Untrimmed (signed) | Detector common mode (V) | Asymmetry (mV) | Ripple (mV pp) | Slope (mV/ps) | detector_error_deg | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 28 16 15 16 | 16: -0.06, 15: -0.36 | 0.36 | -0.18 | 0.926 | -2.3 | 0.52 | 28.3 | 0.13 | 630 |
| ss_hot, -40 C | 28 16 17 18 19 | not settled in 200 ns; +0.17, +1.77, +3.30 and +4.85 deg at 16 to 19, AVGP-AVGN -228 to -17 mV | | | 0.78 | | | | | |
| ss_hot, 27 C | 28 16 17 18 | 18: +3.43, 17: +1.79 | 3.43 | +0.32 | 0.999 | -170.1 | 1.27 | 56.1 | 8.99 | 720 |
| ss_hot, 125 C | 28 16 17 18 | 18: +2.87, 17: +1.41 | 2.87 | +0.11 | 1.205 | -75.3 | 1.07 | 33.9 | 3.99 | 624 |

At tt the repaired unit's edges leave the detector within its budget (0.13 degree), and the pair's codes are 0.06 and 0.36 degree from quadrature, although the 15 to 16 step is only 0.42 ps there. At ss_hot the untrimmed error is small (0.11 to 0.32 degree), but the detector reads 75 to 230 mV below zero at the null, so the loop walks the Q code up by two or three steps and leaves the outputs 2.9 to 4.9 degrees from quadrature. The common mode reaches 1.2 V at ss_hot, 125 C, above the comparator's 1.1 V.

What the figures show:

- The loop works as the logic's rule says at every point where it settled. It loads 16 after the wrong code, moves on two equal signs and holds the upper code of the first reversal.
- The detector's own offset decides where the loop stops, on both interpolators. At tt its difference at the null is +1 to +29 mV, so the loop first steps from 16 down to 15 although the null lies just above 16, and comes back. At ff_cold, 125 C the offset is about +42 mV (1.7 ps at 20 mV/ps, read from the failed run's record), and the loop walked 16, 15, 14, 13 without finding a reversal in 200 ns, while the outputs were already 1.57 degrees from quadrature at 13.
- With mismatch the detector offsets reach 2 to 3 ps, so the loop settles on codes whose worse neighbour is 2.2 to 2.3 degrees away (samples 2, 3 and 9), and two samples did not settle in 200 ns.
- The common mode sits at 0.85 to 1.10 V at every point that settled, inside the comparator's range, and the ripple before the strobe is under 1 mV at the nominal points (0.60 to 0.95 mV) but 1.7 to 2.1 mV in four samples.
- The error of a single code is small. At tt the codes on either side of the null are 0.01 to 0.14 and 0.76 to 0.98 degrees from quadrature, so a detector within its budget would keep every point under 1 degree.

The bench takes 540 to 690 s of CPU a point at tt and ff_cold, and 300 to 630 s a sample, against the plan's 5 minutes. Most of it is the transient of the two interpolator units. A point needs about 120 ns, because a move takes 48 ns with the synchroniser and two settle decisions, and the start from a wrong code adds about 20 ns. A run that does not settle goes to 200 ns.

## Problems met

- The first deck had no quadcore, because signoff's netlist holds only the leaf cells. The deck now includes the level from build/spice, as the loop bench does.
- With the loop's synchroniser, a settle count of one let the decision from the strobe at the load itself count, which still reads the old code. Two are needed at a 12 ns strobe.
- The quaddet offset in this bench is far larger than in its design deck at tt (see doc/notes/quaddet.md). At tt it moved the loop's null by about 0.75 step.
- The first control section always resumed after its first stop. When the loop never settled, the run had already reached its stop time, and the resume started a second transient, in which the Icarus model can't run again ("This VVP simulation has already run"), so the logic was dead and the bench read a record without any load. It failed, but for the wrong reason ("QLOAD never toggles"), at the three ss_hot points. The deck now resumes only when settled is above 0.8 VDD, the bench fails on any second transient in the log, and the ss_hot points were rerun.
- "XSPICE time is behind vtime" is printed when ngspice rejects a time step after the Icarus model has already advanced (tt, 125 C printed it once). The model can't go back, and the messages show it 0.06 to 0.08 ps ahead of ngspice. We accept this, because the logic samples q_sign only on clk_sys edges 6 ns apart.
