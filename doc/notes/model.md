# Loop model and noise budget

The loop model (`model/loopmodel.py`) describes the charge-pump PLL in its own equations, and the
model bench (`benches/model/model.py`) fits it to the blocks simulated at each corner and
temperature. Every parameter comes from a transistor run of the schematics in the same bench run.

## Equations

The filter is R in series with C1, both in parallel with C2, where C2 holds every capacitance on
VCTRL (the filter's own C2, the pump output, the wire estimate and the varactor wells). Its impedance
is

    Z(s) = (1 + s R C1) / (s (C1 + C2 + s R C1 C2))

The detector and pump give Icp / 2π amperes per radian of phase error, and the oscillator gives
2π Kvco / s radians per volt, with Kvco in Hz/V. With the feedback division N and the delay τ of the
divider chain from a tank edge to an FB edge, the open-loop gain is

    G(s) = Icp Z(s) Kvco e^(−sτ) / (N s)

and the closed loop, normalised to unity at DC, is T(s) = G / (1 + G). The bandwidth is the highest
frequency at which |T| is at least 1/√2, and the peaking is the largest value of 20 log |T|. The
detector's sampling is not modelled. Its half-period delay (4 ns) would take about 2° of phase at the
crossover.

The phase-domain model used by the loop bench (`error_response`) integrates the same loop in the
state space of phase error, C1 voltage and VCTRL, one reference period per step.

Noise is carried as the timing jitter spectrum of the oscillator's edges (s²/Hz, one-sided). The
CML divider passes time unchanged, so the same spectrum holds at the 2 GHz outputs. Each source is
shaped as follows, with f_vco = N f_ref.

| Source kind | Input spectrum | Shaping to output time |
|---|---|---|
| Timing at the detector input | S_t (s²/Hz) | \|T\|² |
| Reference phase | S_φ (rad²/Hz) | \|T\|² / (2π f_ref)² |
| Pump current, averaged over the cycle | S_i (A²/Hz) | \|T\|² / (Icp f_ref)² |
| VCTRL voltage, open loop | S_v (V²/Hz) | (Kvco / (2π f f_vco))² / \|1 + G\|² |
| Oscillator phase, free running | S_φ (rad²/Hz) | 1 / ((2π f_vco)² \|1 + G\|²) |

The jitter is the square root of the output spectrum integrated from 10 kHz to 100 MHz.

## Model bench

The bench runs these steps at each point, all on schematics with the corner's models, supply and
temperature:

- **Bands.** lcvco with coil_pi, the levels' wire estimates, cmldiv2, four cml2cmos and tspcdiv16 as
  its load (the TSPC divider unpowered). One transient for each band: codes 0, 8, 16, 24 and 31 at
  VMID for a first guess, interpolated in 1/f², then the guessed band and its neighbours swept there
  and back. VCTRL starts at a lead-in two steps below VLO for 8 ns, steps up from VLO − 50 mV to
  VHI + 50 mV, turns one step above that and steps back down (steps of 50 mV or less, 1.2 ns each).
  Each point's frequency is a line fitted to every zero crossing of the tank in the last 0.7 ns of its
  step, and the point is the mean of its rising and falling readings. A band at the edge of those
  swept gets its other neighbour in a further run. The lock voltage comes from a cubic fit of the
  nearest band. Kvco at lock is the fit's slope there, and the window's smallest and largest Kvco are
  central differences at every swept point from VLO to VHI in all three bands. The VCTRL capacitance
  of the varactor wells comes from an AC run of the guessed band at VMID.
- **Pump and filter.** The loop bench's pump deck (`pump_and_filter` in `benches/loop/loop.py`): Icp up
  and down into VCTRL held at the lock voltage, and R, C1 and C2 from an AC fit of the filter with the
  idle pump and the well capacitance.
- **Divider delay.** The tank's edge back through cmldiv2, the feedback converter and the four TSPC
  stages, at the lock point.
- **Oscillator sensitivity.** One transient in the lock band at the lock voltage with 20 charge kicks of
  20 fC across the tank, each a further 1/20 of a period along and 2 ns apart, after three empty slots
  that give the measurement's floor. The phase step of each kick is the offset between lines fitted to
  the tank's zero crossings in 1 ns before and in 0.9 to 1.9 ns after it, compared midway between the
  two windows.
- **Oscillator noise.** lcvco with OUTP, OUTN and CT held by sources at the voltages that the tank had
  one period before each kick, and .noise of the differential current. The coil's loss is added as
  4kT Re(1/Z_coil) at the carrier.
- **Pump noise.** The detector in lock (REF and FB aligned, 100 ps edges through 200 Ω) driving the
  pump and filter, for the width of the UP and DN pulses. .noise of the filter with the idle pump, as
  open-loop VCTRL voltage, and of the pump's output current with both sources steered into a held
  VCTRL.
- **Model.** Bandwidth and peaking at the smallest and the largest Kvco of the window (design review
  R14), phase margin at the lock point, and the noise budget at whichever of the two slopes gives more
  jitter.

The bench prints `bw_mhz` twice (smallest and largest Kvco), the worse `peaking_db`, the fitted
parameters and the noise figures, and writes `fit.json` with the fitted parameters in SI units for the
real-number models. Transient decks use `.options klu`, and the .noise decks keep the default solver.

## Oscillator noise estimate

ngspice devices are silent in transient, so the oscillator's phase noise is an estimate from the
impulse sensitivity h(φ) (rad/C) of the kicks and the device noise S_k(f) at each kick's bias point.
White noise counts through the mean of h² times the current noise at the carrier, with the coil's
loss added to every point. Flicker noise is the excess of S_k(f) over its value at the carrier and
counts through the mean of |h| √S_k, with every point's share taken in phase. That bounds the flicker
upconversion from above, because the .noise spectra carry no sign. The free-running phase noise is
then (mean(h² S_white) + mean(|h| √S_flicker)²) / (2π f)².

Noise of the tail reaching the phase through the tank's common mode and the varactors is not counted,
because it enters the held tank as a common-mode current.

The pump's sources reach VCTRL only while UP and DN are both on, about 2 % of the cycle. Noise that
is white over the pulse keeps that duty in power, and slower noise, which stays correlated over each
pulse, keeps its square. The white level is the floor of the current spectrum above 100 MHz.

## Results

Model bench (`signoff sim signoff/easyquad.toml model -j 4`, the bench of this note), schematics,
each point as corner and temperature. Bandwidth and peaking are judged at the window's smallest and
largest Kvco. The window's smallest Kvco lies at VLO at every point and is lowest when cold, where
the varactor's C-V transition sits highest in VCTRL (doc/notes/lcvco.md). `bandwidth_low` is missed
at ss_hot and tt at −40 °C (1.47 and 1.49 MHz), and `peaking` at ff_cold, −40 °C (1.55 dB).
`bandwidth_high` is met at all nine points (2.03 to 2.61 MHz). Against the reference above, the
bench reads VLO 2.5 % low at tt, −40 °C and 4 % low at ff_cold, −40 °C. With the reference's
slopes the loop model gives 1.53 MHz at tt, −40 °C and 1.50 dB at ff_cold, −40 °C, so these misses
lie within the bench's remaining error and are kept as misses. ss_hot, −40 °C has no reference run.
In the tuning runs at tt, −40 °C, an 8 ns hold read VLO 1.9 % low and a 20 ns hold 0.7 % low, at
about 18 CPU seconds more a point.

| Point | Band | VLOCK (V) | Kvco at lock / window min / max (MHz/V) | Icp up / down (uA) | R (kOhm) | C1 / C2 (pF) | Delay (ps) | Bandwidth at min / max Kvco (MHz) | Peaking (dB) | Phase margin at lock (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 °C | 12 | 0.828 | 200 / 145 / 213 | 149.0 / 151.1 | 9.73 | 80.4 / 3.92 | 685 | 1.49 / 2.21 | 1.28 | 64.0 |
| tt, 27 °C | 12 | 0.797 | 216 / 178 / 221 | 148.0 / 149.9 | 10.00 | 80.4 / 3.88 | 685 | 1.88 / 2.35 | 1.08 | 63.2 |
| tt, 125 °C | 13 | 0.829 | 216 / 163 / 228 | 142.8 / 145.1 | 10.60 | 80.3 / 3.62 | 695 | 1.76 / 2.48 | 1.06 | 63.5 |
| ss_hot, -40 °C | 11 | 0.756 | 225 / 154 / 247 | 123.1 / 123.7 | 10.98 | 90.5 / 4.26 | 881 | 1.47 / 2.38 | 1.09 | 61.9 |
| ss_hot, 27 °C | 11 | 0.750 | 247 / 196 / 253 | 122.7 / 123.5 | 11.30 | 90.6 / 4.22 | 869 | 1.95 / 2.50 | 0.90 | 60.3 |
| ss_hot, 125 °C | 12 | 0.816 | 237 / 171 / 259 | 118.9 / 120.4 | 11.98 | 90.4 / 4.01 | 868 | 1.74 / 2.61 | 0.91 | 60.6 |
| ff_cold, -40 °C | 11 | 0.834 | 170 / 137 / 185 | 184.8 / 188.0 | 8.36 | 70.9 / 3.60 | 552 | 1.50 / 2.03 | 1.55 | 64.9 |
| ff_cold, 27 °C | 12 | 0.870 | 188 / 160 / 190 | 182.8 / 186.5 | 8.60 | 70.9 / 3.55 | 556 | 1.79 / 2.13 | 1.35 | 64.8 |
| ff_cold, 125 °C | 13 | 0.847 | 195 / 160 / 199 | 175.4 / 179.0 | 9.12 | 70.9 / 3.25 | 571 | 1.81 / 2.27 | 1.25 | 65.5 |

Noise budget at tt, 27 °C (model bench, schematic, at the slope that gives more jitter):

| Source | Budget in the plan (ps rms) | Estimate (ps rms) |
|---|---|---|
| Oscillator | 0.3 | 0.084 |
| Pump and filter resistor | 0.6 | 0.202 (pump 0.169, resistor 0.111) |
| PFD, TSPC divider, REF buffer | 0.4 | not estimated yet |
| Reference (a 125 MHz source at −150 dBc/Hz floor, stated) | 0.3 | 0.097 |
| CML divider, converters, PI unit | 0.4 | not estimated yet |
| Root sum of squares of the estimated sources | | 0.240 |

Over the nine points the estimated sources add up to 0.191 to 0.313 ps:

| Point | Oscillator | Filter resistor | Pump | Reference floor | Root sum of squares (ps rms) | Kick floor / largest step (ps) |
|---|---|---|---|---|---|---|
| tt, -40 °C | 0.070 | 0.096 | 0.163 | 0.095 | 0.223 | 0.0154 / 0.628 |
| tt, 27 °C | 0.084 | 0.111 | 0.169 | 0.097 | 0.240 | 0.0168 / 0.626 |
| tt, 125 °C | 0.090 | 0.132 | 0.183 | 0.099 | 0.262 | 0.0135 / 0.638 |
| ss_hot, -40 °C | 0.071 | 0.114 | 0.229 | 0.097 | 0.283 | 0.0105 / 0.583 |
| ss_hot, 27 °C | 0.081 | 0.131 | 0.226 | 0.099 | 0.291 | 0.0100 / 0.588 |
| ss_hot, 125 °C | 0.091 | 0.154 | 0.236 | 0.101 | 0.313 | 0.0137 / 0.603 |
| ff_cold, -40 °C | 0.079 | 0.080 | 0.122 | 0.093 | 0.191 | 0.0199 / 0.602 |
| ff_cold, 27 °C | 0.079 | 0.092 | 0.128 | 0.095 | 0.201 | 0.0186 / 0.636 |
| ff_cold, 125 °C | 0.085 | 0.111 | 0.142 | 0.097 | 0.222 | 0.0160 / 0.623 |

![Phase noise by source](../phase_noise.png)

`doc/phase_noise.png` is drawn by `tools/noise_plot.py` from the bench's `noise.npz` at tt, 27 °C,
from the nine-point run with the pump at 43 units (below).

The PFD, the TSPC divider, the REF buffer, the CML divider, the converters and the interpolator have
no .noise estimate yet, so the bench does not print `jitter_rms_ps`. Its `jitter_estimated_rms_ps`
is the root sum of squares of the four sources above and is not the row's figure.

## Kvco reference

The band sweep is checked against separate transients at fixed VCTRL, one for each point of the
sweep, each from its own operating point, with 5 ps steps. The frequency is taken over 5 ns windows
from rising zero crossings. It still falls by 0.15 MHz (tt) to 0.6 MHz (ff_cold) every 5 ns at the
end of the run, but the slopes of the last window agree within about 1 % with those of a window
20 ns earlier, so the slopes have settled. Kvco is the central difference over the sweep's own
steps (50 mV or less), as in the bench.

| Point | Bands | Run length (ns) | Reference Kvco over the window (MHz/V) | Bench (MHz/V) |
|---|---|---|---|---|
| tt, −40 °C | 11, 12, 13 | 80 | 149 to 214 | 145 to 213 |
| ff_cold, −40 °C | 11 | 50 | 144 to 181 | 138 to 183 in band 11, 137 to 185 in bands 10 to 12 |
| tt, 125 °C | 13 | 50 | 170 to 228 | 166 to 226 in band 13, 163 to 228 in bands 12 to 14 |

Band by band, the bench's local slopes lie from 3.5 % below to 1 % above the reference at tt,
−40 °C, from 4.2 % below to 1 % above at ff_cold, −40 °C and from 1.9 % to 0.8 % below at tt,
125 °C. The largest errors are at VLO, where the bench reads low. The bench figures are from the
nine-point run below. The reference took about 7.3 CPU minutes for each band at 80 ns. These runs
were made from scratch decks built on the bench's own deck and are not part of the repository.

## Planted fault

`tests/faults/short_filter_resistor.patch` draws the filter resistor a tenth as long, as a slip in the
length field would. R falls to 1.25 kΩ and, at tt, 27 °C, the phase margin at lock falls from
63.7° to 19.8° and the peaking rises from 1.05 dB to 10.97 dB (`signoff sim` of the model bench at
tt, 27 °C in a scratch copy with the patch, which misses `phase_margin_lock`, `peaking` and
`bandwidth_low`). The fault was not run at the other corners. The fault is aimed at the own row `phase_margin_lock`, which the clean design meets at every
point, because peaking is not met everywhere yet.

## CPU time

CPU seconds of each ngspice session at each point, from the nine-point run above with four points
running side by side and another three-core job on the same eight cores:

| Point | Bands | Band sweep | Kicks and delay | Tank noise | Detector pulses | Pump noise | Bench total (CPU s) |
|---|---|---|---|---|---|---|---|
| tt, -40 °C | 12 | 70 | 68 | 9 | 4 | 1 | 168 |
| tt, 27 °C | 13 | 99 | 65 | 1 | 5 | 2 | 188 |
| tt, 125 °C | 12 | 68 | 63 | 1 | 5 | 1 | 153 |
| ss_hot, -40 °C | 11 | 71 | 69 | 4 | 5 | 1 | 165 |
| ss_hot, 27 °C | 12 | 66 | 49 | 1 | 4 | 1 | 136 |
| ss_hot, 125 °C | 11 | 60 | 52 | 1 | 3 | 1 | 131 |
| ff_cold, -40 °C | 12 | 95 | 55 | 7 | 6 | 1 | 180 |
| ff_cold, 27 °C | 12 | 65 | 57 | 2 | 5 | 2 | 144 |
| ff_cold, 125 °C | 10 | 83 | 64 | 1 | 4 | 1 | 166 |

The band sweep includes the run of a fourth band where the nearest band came out at the edge of the
three swept (tt, 27 °C and ff_cold at −40 and 125 °C). The whole run took 1920 CPU seconds
(`/usr/bin/time`, user and system) for twelve points, the nine above and the three corners at their
own temperature for the `phase_margin_lock` row, so 160 s a point against the plan's 120. The bench
is over its budget. The there-and-back sweep is 28 steps of 1.2 ns after 8 ns against 13 steps after
20 ns before (41.6 against 35.6 ns a band), and the kick run, which this work did not change, takes
50 to 70 s. Before this change the bench took 155 CPU seconds at tt, −40 °C run alone. The loop
bench's own band sweep (`oscillator` in `benches/loop/loop.py`, 46 points of 8 ns each from a fresh
start) took 127 CPU seconds alone at tt, −40 °C with signoff's `.spiceinit`, more than a whole point
of this bench may take, so it is not imported.

## Failures met

- **Band switched within one transient.** The bank's open plates are biased from the inverted bit
  through 51 kΩ, so a band change took over 10 ns to reach the tank, and the first points of a coarse
  run all read band 0. Fix: one transient for each band, each from its own operating point.
- **Scatter with the feedback divider running.** With tspcdiv16 running, 0.8 ns windows at one point
  scattered by ±2 MHz, 10 % of a 50 mV step. We took its kickback at the FB rate as the cause and did
  not isolate it further. Fix: the divider has its own supply, off in the sweeps and in the kick run
  and on in the delay run, and the sweep's steps now agree within 1 %.
- **Drift in the kick run.** The tank's bias network settles for about 20 ns after the start. With the
  kicks from 5 ns, each compared with the line before it, the empty slots showed 0.13 ps against kicks
  of 0.74 ps. Fix: both lines compared midway between their windows of equal length, which cancels a
  steady drift (unit test with a drift of 1.5e-5 per ns), and the kicks start at 8 ns.
- **Open-loop VCTRL shaping.** The first cut left out 1/(2π)² in the VCTRL shaping and gave 4.6 ps
  for the pump and filter. A unit test now checks that shaping against the phase of Kvco/f.
- **Pump noise weighted by duty alone.** With the both-on spectrum weighted by the duty, the mirror
  and bias noise below 10 MHz, which stays correlated over each 200 ps pulse, was counted as if white.
  It now keeps the square of the duty.
- **Sweep before the tank settled.** The divider's coupling nodes and the bank's open plates settle
  with the tank's amplitude, and with the sweep starting at 12 ns the first points still ran about
  1 MHz fast, so the window's smallest Kvco at tt, −40 °C read 174 MHz/V against 166 MHz/V from a
  start at 30 ns. The sweep now starts at 20 ns (168 MHz/V). Note that the same deck run without
  signoff's `.spiceinit` (`ngbehavior=hsa` and others) reads the band about 5 MHz lower, so design decks that
  are compared with this bench need the same lines.
- **CPU over budget.** Five bands swept at 4 ps and kicks from 20 ns took 126 CPU seconds at tt,
  −40 °C. Three bands at 5 ps and kicks from 8 ns took 94, and 106 once the sweeps started at 20 ns.
- **Kick run at 3 ps.** A larger time step in the kick run stopped on "Timestep too small" at six of
  the nine points, so the kick run keeps 2.5 ps.
- **Window's smallest Kvco read at less than half its value.** With the repaired lcvco the bench gave
  the window's smallest Kvco as 69 MHz/V at tt, −40 °C and 66 MHz/V at ff_cold, −40 °C, and so
  bandwidth_low 0.74 and 0.79 MHz and peaking 2.11 and 2.52 dB there. The sweep held VCTRL at VMID
  for 20 ns and then jumped 0.3 V to VLO − 50 mV. A VCTRL step reaches the frequency with a lag
  (about 92 % of a 50 mV step in the window 0.5 to 1 ns after it at tt, −40 °C, nearly all after
  2 ns), and the tank still drifts down by about 0.3 MHz/ns at 20 ns. The first point after the jump
  therefore read several MHz high and the central difference at VLO read less than half the slope.
  A rising sweep alone from a lead-in point still read 2 to 5 % low, from the drift. Fix: the sweep
  now runs there and back from a lead-in point (see Model bench above), and each point is the mean
  of its two readings, which cancels both the lag and a steady drift (unit test with both). A line
  through every zero crossing in 0.7 ns replaced the count of rising edges, which scattered by about
  ±0.3 MHz. The hold before the sweep fell from 20 to 8 ns, and the coarse guess is now interpolated
  in 1/f², which found the nearest band at once at tt, −40 °C, where the linear guess needed a fourth
  band. The sweep agrees with the reference above within 4.2 % at every point of the window.
- **Window's ends left out.** The first cut of the mean over both readings keyed each point by its
  voltage rounded to 1 µV, which moved VLO or VHI just outside the window at some points, so their
  slopes were not judged (ff_cold, −40 °C read 145 MHz/V where VLO gave 138 in a run before the fix). Each point now keeps
  its own voltage, and a unit test checks that both ends stay in.
- **Delay run with one FB edge.** With the new lock points the 14 ns delay run gave a single FB edge
  at all three corners at 27 °C, and the bench stopped. FB's period is 8 ns, so the run is now 22 ns.

## Pump at 43 units

After the nine-point run above, the pump's output mirrors were raised from 40 to 43 units (161 uA at
tt, doc/notes/chargepump.md). The same bench at the same nine points (schematic, `signoff sim ... model`)
then gives:

| Point | bw_mhz at min / max Kvco | Peaking (dB) | Phase margin (deg) | Icp up (uA) | Estimated sources (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, -40 C | 1.61 / 2.38 | 1.22 | 63.5 | 160.1 | 0.222 | 151 |
| tt, 27 C | 2.02 / 2.53 | 1.03 | 62.5 | 159.0 | 0.238 | 165 |
| tt, 125 C | 1.89 / 2.66 | 1.01 | 62.7 | 153.4 | 0.261 | 131 |
| ss_hot, -40 C | 1.58 / 2.55 | 1.04 | 61.1 | 132.2 | 0.283 | 140 |
| ss_hot, 27 C | 2.09 / 2.67 | 0.86 | 59.3 | 131.9 | 0.290 | 133 |
| ss_hot, 125 C | 1.88 / 2.79 | 0.87 | 59.6 | 127.8 | 0.311 | 130 |
| ff_cold, -40 C | 1.61 / 2.19 | 1.48 | 64.8 | 198.6 | 0.189 | 183 |
| ff_cold, 27 C | 1.92 / 2.30 | 1.28 | 64.6 | 196.4 | 0.199 | 155 |
| ff_cold, 125 C | 1.95 / 2.45 | 1.19 | 65.2 | 188.5 | 0.220 | 155 |

bandwidth_low, bandwidth_high and peaking are met at every point. The peaking at ff_cold, -40 C keeps
only 0.02 dB of margin. The CPU column is ngspice and the script together, with two points run at once.
