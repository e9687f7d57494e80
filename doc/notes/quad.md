# Quad bench

The quad bench (`benches/quad/quad.py`, bench `quad`) runs quadcore with quaddet and clkcomp on transistors while the quadrature loop of the logic trims the Q code, and measures the quadrature error from the output waveforms. It runs at the three corners and at -40, 27 and 125 C, and with ten mismatch samples at tt. A run that settles after one move ends at 108.3 ns of simulated time, and the runs below took 277 to 526 CPU s each.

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

Until the loop's first cycle after reset (6.2 ns), a cycle before the first load, the wrapper puts Q's start code (4) on the code pins instead of the loop's reset code 16. At ss_hot and 125 C the Q unit's LOAD synchroniser starts up with a false toggle: as CLK_Q starts, ld1 rises to 0.80 V at 1 ns, a pulse passes ld2 to ld4, and cen rises at 2.5 ns, so the unit takes the word on its pins. With 16 on the pins, the error went from 0.7 to 14.5 degrees between 2 and 4 ns, CLK_Q moved by only 1.07 ps at the first load, and the run failed the start check (ss_hot, 125 C, in the first sweep with the five-move limit). An .ic on every node of the synchroniser at rest with LOAD low left the first 8 ns unchanged to 0.01 degree (plain ngspice on that deck), so the false toggle comes from the first clock edges and not from the operating point. With the start code on the pins, the unit takes code 4 again at 2.5 ns and the error stays between 0.47 and 0.62 degree up to 6 ns. On the chip the pins carry 16 while the clocks start, and the loop's first toggle loads 16 in any case. The I unit takes 16 from its tied pins, so a false toggle there would still fail the start check. None was seen.

## How the loop acts

The logic runs in the transient itself. clk_sys is a 6 ns clock in the bench, so the strobe toggles every cycle and the comparator is strobed every 12 ns. The wrapper sets the loop's configuration inputs to a run length of two, two settle decisions, a hold of three runs (six counted decisions) and a trial interval of 256 decisions, and ties enable high and override low. The synchroniser delays each decision by two cycles, so the loop reads the strobe of three cycles earlier. Two ignored decisions therefore cover the strobe that sees the old code and the one at the load itself, and the counted decisions read the strobes 12 and 24 ns after the load. A code can move every 48 ns. The wrapper's parameters (`LOOP` in quad.py) are passed to Icarus at compile time.

The run goes as follows:

- Reset is held over the first clock edge (0.2 ns) and released at 0.5 ns. The loop loads code 16 into both units with its first toggle (12.3 ns), as in every start.
- The loop then searches with runs of two equal signs and flags settled when a move reverses the previous one, holding the upper code of the pair, or when six counted decisions at one code complete no run, holding that code.
- ngspice stops when the wrapper's `done` rises: settled, and the held code on the pins is the one last loaded, one clk_sys cycle after its toggle. A reversal downward holds the current code, so the run ends at the decision itself.
- The wrapper gives up when the loop asks for a sixth move without settling, or when one code has been held for twelve strobes (three rounds) without a move or a settle (`gave_up`), and the bench then fails. Five moves and the reversal that settle the loop reach a null up to five codes from 16, and such a run ends at 300 to 312 ns. A run that asks for a sixth move ends at 312 ns. The loop settles on a held code about seven strobes after its load, so the strobe count now ends only a run in which the logic fails to do so. A stop at 450 ns remains as a backstop.

| Setting | Bench | Chip |
|---|---|---|
| clk_sys | 6 ns | 16 ns (62.5 MHz) |
| Strobe interval | 12 ns | 32 ns |
| Run length, settle decisions, hold in runs | 2, 2, 3 | 4, 4, 3 (reset values) |
| First counted decision after a load | 12 ns | about 100 ns |
| Start | registers at I 3, Q 4 from the operating point, loop from reset | registers at their power-up codes, loop after calibration |
| Code pins before the loop's first cycle | Q's start code, 4 | the loop's reset code, 16 |
| End | at `done`, or at the give-up count (five moves, or twelve strobes at one code) | runs on (tracking, trial of the code below) |

## Settle on a held code

In the sweep of the Results, the loop at ff_cold and -40 C loaded 16 and 17 and then read alternating signs at 17 until the wrapper gave up at 216.3 ns, so the point had no value. The detector's difference before each strobe alternated between +0.9 and -0.8 mV in step with the previous decision. The comparator's own decision kicks the detector, and a null within that band gives no run of equal signs. The loop held the right code but never flagged settled, so on the chip it would never have begun its trials of the code below (design review R12), and the status would never have reported the loop settled.

The logic now also settles on a code at which no run completes for the hold, three runs' worth of counted decisions (six in this bench, twelve on the chip, doc/logic.md). The final pair is then the held code and the code the loop came from, so `error_deg` is still the worse of two visited codes. The wrapper's give-up count is unchanged and now ends only a run in which the logic neither moves nor settles.

Both points were rerun on commit 7b0bd21 (`signoff sim signoff/easyquad.toml quad --corner ff_cold --at temp=-40 --samples 0 -j 1` and `--corner tt --at temp=27 --samples 0 -j 1`, at the same time, schematics with the divider extracted, load average near 6).

| Figure | ff_cold, -40 C | tt, 27 C |
|---|---|---|
| Codes loaded | 16 17 | 16 17 |
| Signs at 17 from 90 ns | 1 0 1 0 1 0 (detector +0.2, -0.8, +0.9, -0.7, +0.9, -0.7 mV) | 1 1, a reversal |
| Settled (ns) | 156.3, on the held code | 120.3 |
| Error of the pair's codes (deg) | 17: -0.14; 16: -0.53 | 17: +0.59; 16: -0.34 |
| error_deg | 0.53 (quad_trimmed met) | 0.59 (met) |
| Detector asymmetry, ripple (mV), slope (mV/ps) | +2.8, 0.78, 18.5 | -6.9, 0.51, 30.8 |
| detector_error_deg | 0.12 (met) | 0.17 (met) |
| Comparator resolution (ns) | 2.05 | 1.57 |
| CPU (s) | 477 | 247 main run, 537 with the skew case |

At tt and 27 C the loop settled by a reversal as in the sweep, and every figure from the waveforms is the same (the skew case again gave 0.91 degree). Only the CPU differs, at a different load. At ff_cold and -40 C the loop settled 60 ns before the old give-up, and the run took 477 CPU s instead of 526. A search that settles on code 16 without a move has no pair, and the run then fails without a figure. No run has done so yet, but the skew case puts the null near a code, where that can happen.

## Measurements

Every figure comes from the waveforms. The code in effect is the word on QS4..QS0 at each QLOAD toggle, and it holds from 3 ns after the toggle (two TSPC flip-flops and the capture, with margin) to the next toggle.

- The error of a code is the lag of CLK_Q's fundamental behind CLK_I's, less 90 degrees. Both fundamentals are taken by one DFT at 2 GHz over the whole periods that fit in the code's longest hold (at least four), on a uniform resampling of the record. A reversal upward loads the upper code again one cycle before the end, so that short last hold is not used.
- `error_untrimmed_deg` is the error during the first hold of code 16, with both units at 16 (the signed value and the value in ps are printed beside it). `error_at_start_deg` is the error in the start window.
- `error_deg` is the worse of the two codes of the final dither pair, which are the last two codes loaded. After a reversal they are the settled code and the code below it, and after a settle on a held code they are the held code and the code the loop came from. Both are always visited. A run that settles on code 16 without a move has no pair and fails. `settled_code` and each code's error are printed.
- The detector is read over the 1 ns before the last strobe of each code's longest hold. `detector_asymmetry_mv` is AVGP-AVGN at zero skew, interpolated between the pair's two codes against their measured errors, and `detector_slope_mv_per_ps` is the slope between them. `detector_common_mode_v` is the mean of AVGP and AVGN there, and `detector_ripple_mv` the larger peak-to-peak difference.
- `detector_error_deg` is the asymmetry plus half the ripple, divided by the measured slope, in degrees of the 500 ps period. A slope that is not positive fails the run. Row quad_detector_asymmetry holds it to the 0.2 degree share of the budget. Up to commit 8af417d it was divided by an ideal detector's slope (14.4 mV/ps at 1.8 V, 13.7 mV/ps at 1.71 V). The measured slope is 13.5 to 60 mV/ps in the Results, so the figures at the ideal slope were up to four times the present ones at ss_hot and about the same at ff_cold.
- `comparator_resolution_max_ns` is the longest time from a rising strobe to a toggle of q_sign, and `comparator_late_decisions` counts the toggles that came after the clk_sys edge that samples them. Such a decision is read one strobe late. Decisions that do not toggle q_sign can't be timed.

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

The run itself is shorter too. The first load comes at 12.3 ns instead of 19 ns, the run ends at `done` instead of 14 ns after settled (108.3 ns against 129.1 ns at tt, 27 C), and a run that can't settle ends at the wrapper's limit instead of at 200 ns. The search always needs at least a move and a reversal, 96 ns from the first load. Each further move costs 48 ns.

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

### A faster strobe

Every nanosecond of a run costs about the same, so the length of the run sets its CPU. The main run at tt and 27 C took 359.6 CPU s for 120.3 ns (3.0 s/ns, at a load average of 5 to 7, `signoff sim signoff/easyquad.toml quad --corner tt --at temp=27 --samples 0 -j 1`, schematic with the divider extracted). A move costs 48 ns, about 145 s. A shorter clk_sys shortens every hold, so we ran the same point with clk_sys at 4 ns and three settle decisions. The counted decisions then read the strobes 16 and 24 ns after a load instead of 12 and 24 ns, a code moves every 40 ns, and the first load comes at 8.3 ns. Both runs ran at the same time.

| Figure | clk_sys 6 ns, settle 2 (kept) | clk_sys 4 ns, settle 3 |
|---|---|---|
| Codes loaded, settled at | 16 17, 120.3 ns | 16 17, 88.3 ns |
| error_deg, code 17 (deg) | 0.586 | 0.593 |
| Error at code 16, untrimmed (deg) | -0.339 | -0.349 |
| Start shift of CLK_I, CLK_Q (ps) | 15.83, 15.24 | 15.75, 15.24 |
| Detector asymmetry, ripple (mV) | -6.93, 0.51 | -11.56, 1.03 |
| Detector slope (mV/ps) | 30.78 | 30.18 |
| CPU of the main run (s) | 359.6 | 283.6 |

The errors move by under 0.011 degree, and the run is 21 % cheaper. The run with the 6 ns clock needed a third round at code 17, because the strobe 12 ns after that load still read -2.6 mV, so it settled at 120.3 ns instead of 108.3 ns.

We kept the 6 ns clock because of the detector figure. Its difference carries a slow tail from the start: CLK_I and CLK_Q stay high for the first 0.7 ns, out of the operating point, so the XOR output sits low and the XNOR output high, and the difference reaches -160 mV at 5 ns. It then decays with a time constant near 20 ns and still moves by 0.3 to 0.5 mV/ns at 40 to 85 ns. With the 4 ns clock the reads come 4 to 10 ns earlier after each load (code 16 at 44 ns instead of 54 ns, code 17 at 32 ns after its load instead of 36 to 48 ns). Read at the strobes that a normal round of the 6 ns run gives (54 and 102 ns), the 6 ns record yields -7.65 mV, against -11.57 mV in the 4 ns record. The residue of the start is negative, so an earlier read would make a positive offset look smaller, at ff_cold and in mismatch samples such as sample 1, and weaken row quad_detector_asymmetry there. A faster clock becomes possible once the start leaves the detector settled, for example with clocks that run from the first picosecond. The comparator sets a second bound: it resolved in up to 3.22 ns at ss_hot and 125 C (Results), and a 4 ns clock samples q_sign about 3.8 ns after the strobe.

Fewer vectors are saved as well: v(ckp), which no figure uses, left the record.

## Budget

In CI the bench took 134.7 CPU minutes (229 to 744 s a run) in one run and 78.8 minutes (151 to 337 s a run) in the next, with every figure the same, so on a lightly loaded machine it fits its 95 minutes and on a loaded one it does not. The sweep below is from before the bench was in CI.

The nine points and ten samples of the Results took 7909 CPU s in all (131.8 minutes, user and system of the whole `signoff sim signoff/easyquad.toml quad -j 3`, 46.9 minutes of wall time at three runs at a time, with the machine's load average at 4 to 7 on its 8 cores). That is 39 % over the architecture's 95 minutes for the bench. A run took 277 to 526 s, and the tt, 27 C point 537 s with its skew case (272 s for the main run). The bench is in the configuration's [[bench]] list all the same, as the loop bench is, so that CI judges the quadrature rows.

Where the CPU goes:

- A run that settles after one move ends at 108.3 ns, or at 120.3 ns after an extra round, and took 272 to 373 s. Each further move adds 48 ns, about 145 s at 3 s/ns.
- Fourteen of the 19 runs needed two to four moves (156.3 to 252.3 ns), because the detector's offset moves the null from code 16. With the earlier limit of two moves, the seven that needed three or four would have given up at 168 ns with no figure.
- The skew case repeats the whole search once, 265 s at tt and 27 C.
- ff_cold -40 C held code 17 for twelve strobes with alternating signs and gave up at 216.3 ns (526 s). With the held-code settle it settles at 156.3 ns (477 s, Settle on a held code).

`minutes = 45` bounds the wall time of one run. A run that uses all five moves ends at 300 to 312 ns, and one that alternates at its last code until it settles there at about 345 ns, 1,050 CPU s at 3 s/ns, so even that run fits with room for a CI machine running eight jobs.

## Results

All figures below are from one run of `signoff sim signoff/easyquad.toml quad -j 3` over the nine points and ten samples (commit e4e1663, schematics with the divider extracted, as the configuration has it). Errors are in degrees, the detector difference in mV and CPU in seconds (user and system of the bench and its simulators). "Start shift" is the change of each output's delay at the first load, from codes 3 and 4 to 16. "Comparator" is `comparator_resolution_max_ns`. No run had a late decision. "CPU main" is given where the point also ran the skew case.

| Point | Codes loaded | Start shift I, Q (ps) | Error of the final pair's codes (deg) | error_deg | Untrimmed (signed) | Detector common mode (V) | Asymmetry (mV) | Ripple (mV pp) | Slope (mV/ps) | detector_error_deg | Comparator (ns) | Settled (ns) | CPU main (s) | CPU point (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -40 C | 16 17 | 16.9, 16.3 | 17: +0.76; 16: -0.14 | 0.76 | -0.14 | 0.822 | -6.6 | 0.55 | 24.1 | 0.21 | 1.50 | 108.3 |  | 373 |
| tt, 27 C | 16 17 | 15.8, 15.2 | 17: +0.59; 16: -0.34 | 0.59 | -0.34 | 0.925 | -6.9 | 0.51 | 30.8 | 0.17 | 1.57 | 120.3 | 272 | 537 |
| tt, 125 C | 16 17 18 | 13.9, 12.9 | 18: +0.89; 17: +0.05 | 0.89 | -0.77 | 1.088 | -4.3 | 0.75 | 26.1 | 0.13 | 2.15 | 156.3 |  | 337 |
| tt, sample 1 | 16 17 18 | 15.0, 14.7 | 18: +0.57; 17: -0.33 | 0.57 | -1.19 | 0.931 | -4.5 | 0.68 | 29.1 | 0.12 | 1.97 | 156.3 |  | 312 |
| tt, sample 2 | 16 15 14 13 14 | 16.0, 14.6 | 14: +0.29; 13: -0.72 | 0.72 | +1.34 | 0.912 | +9.3 | 0.57 | 29.9 | 0.23 | 1.47 | 216.3 |  | 429 |
| tt, sample 3 | 16 15 14 13 14 | 15.3, 14.6 | 14: -0.56; 13: -1.55 | 1.55 | +0.51 | 0.941 | +45.6 | 0.78 | 30.8 | 1.08 | 1.96 | 204.3 |  | 438 |
| tt, sample 4 | 16 17 18 | 15.9, 14.4 | 18: +0.13; 17: -0.78 | 0.78 | -1.65 | 0.915 | +2.0 | 0.51 | 28.8 | 0.06 | 1.71 | 168.3 |  | 422 |
| tt, sample 5 | 16 17 18 | 15.9, 15.0 | 18: +0.71; 17: -0.16 | 0.71 | -1.09 | 0.913 | -18.7 | 0.50 | 30.0 | 0.46 | 1.66 | 168.3 |  | 395 |
| tt, sample 6 | 16 17 18 19 | 15.9, 14.9 | 19: +0.91; 18: +0.03 | 0.91 | -1.87 | 0.950 | +4.0 | 0.72 | 31.1 | 0.10 | 1.73 | 204.3 |  | 452 |
| tt, sample 7 | 16 17 18 19 | 15.1, 15.1 | 19: +1.05; 18: +0.15 | 1.05 | -1.76 | 0.921 | -24.6 | 0.54 | 31.4 | 0.57 | 1.84 | 216.3 |  | 520 |
| tt, sample 8 | 16 17 18 | 15.9, 14.0 | 18: +1.05; 17: +0.10 | 1.05 | -0.71 | 0.919 | -2.2 | 0.62 | 28.3 | 0.07 | 2.37 | 168.3 |  | 424 |
| tt, sample 9 | 16 17 18 19 20 | 15.4, 14.1 | 20: +1.19; 19: +0.34 | 1.19 | -2.39 | 0.934 | -29.0 | 0.61 | 29.4 | 0.72 | 1.86 | 252.3 |  | 526 |
| tt, sample 10 | 16 15 14 13 12 13 | 15.3, 14.2 | 13: -0.09; 12: -1.04 | 1.04 | +1.88 | 0.930 | +11.3 | 0.74 | 29.6 | 0.28 | 2.03 | 252.3 |  | 436 |
| ss_hot, -40 C | 16 17 18 19 20 | 26.6, 24.4 | 20: +5.80; 19: +4.32 | 5.80 | -0.24 | 0.779 | -334.4 | 1.69 | 50.1 | 4.82 | 1.64 | 252.3 |  | 484 |
| ss_hot, 27 C | 16 17 18 | 25.0, 23.4 | 18: +2.81; 17: +1.22 | 2.81 | -0.29 | 0.993 | -190.2 | 1.33 | 59.6 | 2.31 | 2.61 | 168.3 |  | 382 |
| ss_hot, 125 C | 16 17 18 | 20.7, 19.0 | 18: +2.18; 17: +0.72 | 2.18 | -0.66 | 1.204 | -80.8 | 0.95 | 35.3 | 1.66 | 3.22 | 168.3 |  | 335 |
| ff_cold, -40 C | 16 17 | 9.1, 8.8 | held code 17 for twelve strobes without a run of two equal signs (for the rerun see Settle on a held code) |  |  |  |  |  |  |  |  | gave up at 216.3 |  | 526 |
| ff_cold, 27 C | 16 17 | 8.9, 8.7 | 17: +0.12; 16: -0.34 | 0.34 | -0.34 | 0.981 | +1.1 | 0.77 | 16.4 | 0.07 | 1.68 | 108.3 |  | 290 |
| ff_cold, 125 C | 16 15 16 | 8.7, 8.3 | 16: -0.72; 15: -1.03 | 1.03 | -0.72 | 1.074 | +16.6 | 1.00 | 13.5 | 0.91 | 2.11 | 120.3 |  | 277 |

The skew case at tt and 27 C placed 2.41 fF on CLK_Q for +0.342 ps (null at code 16.366, step 1.284 ps). The null landed 0.016 step above code 16, the search loaded 16 17 and settled on 17, the worse code of its pair, and skew_error_deg is 0.91 (17: +0.91, 16: -0.01).

signoff judged the rows as follows: quad_trimmed_mismatch met (0.57 to 1.55 degree over the ten samples, worst at sample 3), quad_skew_trimmed met (0.91 degree), and quad_trimmed, quad_untrimmed and quad_detector_asymmetry not measured, because ff_cold -40 C gave no value. Of the other eight points, quad_trimmed holds at tt and ff_cold (0.34 to 1.03 degree) and fails at ss_hot (2.18 to 5.80 degree), and quad_detector_asymmetry holds at tt 27 and 125 C and ff_cold 27 C (0.07 to 0.17 degree) and fails at the other five (0.21 to 4.82 degree). The rerun of ff_cold -40 C with the held-code settle (Settle on a held code) gives 0.53 degree for quad_trimmed and 0.12 degree for quad_detector_asymmetry there, both met, so with it quad_trimmed fails at ss_hot only and quad_detector_asymmetry at four of the nine points.

What the figures show:

- Both capture registers start on their wrong codes and both take code 16 at the first load in every run: CLK_I moves by 8.7 to 26.6 ps over 13 codes and CLK_Q by 8.3 to 24.4 ps over 12 codes, in step with the mean step of each corner.
- With five moves allowed, every sample settles. Sample 10 walked four codes down (16 to 12) and settled on 13 with error_deg 1.04, and samples 2 and 3 settled on 14. Samples 6, 7 and 9 walked three or four codes up. The untrimmed error of the samples is 0.51 to 2.39 degree, and the loop brings all ten to 0.57 to 1.55 degree.
- At ss_hot the detector reads -81 to -334 mV at the null, so the loop walks the Q code up by two to four codes and settles 2.18 to 5.80 degrees from quadrature, although the untrimmed error is under 0.7 degree. The common mode reaches 1.20 V at ss_hot 125 C, above the comparator's 1.1 V.
- At ff_cold -40 C the loop moved to 17 and then read alternating signs. The detector's difference before each strobe alternated between +0.9 and -0.8 mV in step with the previous decision, from 90 ns to the end, so the comparator's own decision moves the detector by about 1.7 mV and holds a null within that band in a limit cycle. The wrapper gave up after twelve strobes at 17. With the held-code settle the rerun settles there (Settle on a held code).
- The longest comparator resolution is 3.22 ns, at ss_hot 125 C, within the 5.8 ns that the 6 ns clock leaves before the sampling edge.
- The detector's slope between the pair's codes is 13.5 to 60 mV/ps, against 14.4 mV/ps for an ideal detector at 1.8 V, so detector_error_deg at the measured slope is 0.24 to 0.6 of the figure at the ideal slope at tt and ss_hot, and about the same at ff_cold.

## Open problems

- In that sweep the bench was over its budget: 7909 CPU s (131.8 minutes) against 95 minutes, with 277 to 526 s a run at a load of 4 to 7 on 8 cores. The runs that need two to four moves cost most of the excess, and a detector within its budget would let them settle after one move. A faster clk_sys needs a detector that has left its start behind first (see Run time). A step limit above 10 ps moves the error by 0.13 degree or more.
- The detector's difference carries the start for the first 40 to 80 ns: the decisions at code 16 read -45 and -28 mV at tt and 27 C, against -18.5 mV at the end of that hold, so the first counted decisions lean towards a move up.
- At ff_cold -40 C the comparator's decision moves the detector by about 1.7 mV, and a null inside that band holds the loop in alternating decisions. The loop now settles on that code, but the kick remains. The chip strobes every 32 ns instead of 12 ns, which leaves less of each kick at the next strobe, but the band stays. This is for the clkcomp and quaddet notes.
- The detector's offset decides where the loop stops at ss_hot and in the mismatch samples, and row quad_detector_asymmetry fails at five of the nine points (doc/notes/quaddet.md). A restoring front end in quaddet (attempt 20c) brought the ss_hot points to 2.71, 1.24 and 0.72 degree, but tt sample 3 to 2.26 degree, so it was not kept. Its sweep is in the quaddet note.

## Earlier runs

The sweep of commit b02454f, with the divider as a schematic, a search given up at its third move or thirteen strobes after the first load, and detector_error_deg at the ideal slope, settled at the three tt points with error_deg 0.66 to 0.78 degree, at ff_cold -40 and 27 C with 0.47 and 0.37 degree, and at ss_hot 27 and 125 C with 3.29 and 2.90 degree. ss_hot -40 C gave up at its third move (16 17 18 19), ff_cold 125 C read alternating signs at code 14 until the 200 ns backstop, and samples 2, 8, 9 and 10 gave up at their third move (16 15 14 13), while the other six read 0.52 to 1.64 degree. Its nine points and ten samples took 8153 CPU s (136 minutes) at a load of 7 to 10.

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
- At ss_hot and 125 C the Q unit took code 16 from its pins at 2.5 ns, before the first load, after a false toggle of its LOAD synchroniser as CLK_Q started, and the run failed the start check. The wrapper now puts the start code on the pins until the loop starts (see Start state).
- The old limit of two moves ended four samples and ss_hot -40 C without a figure in the sweep of commit b02454f, and its count of thirteen strobes from the first load ended ff_cold 125 C in the rerun. The wrapper now allows five moves and counts strobes from the last load.
