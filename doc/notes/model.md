# Loop model and noise budget

The loop model (`model/loopmodel.py`) describes the charge-pump PLL in its own equations. The model
bench (`benches/model/model.py`) fits it to the blocks simulated at each corner and temperature, and
every parameter comes from a transistor run of the schematics in the same bench run.

## Equations

The filter is R in series with C1, both in parallel with C2, where C2 holds every capacitance on
VCTRL (the filter's own C2, the pump output, the wire estimate and the varactor wells). The detector
and pump give Icp / 2π amperes per radian of phase error, and the oscillator gives 2π Kvco / s
radians per volt (Kvco in Hz/V). With the feedback division N and the delay τ of the divider chain
from a tank edge to an FB edge, the filter impedance, the open loop and the closed loop are

    Z(s) = (1 + s R C1) / (s (C1 + C2 + s R C1 C2))
    G(s) = Icp Z(s) Kvco e^(−sτ) / (N s)
    T(s) = G / (1 + G)

with T normalised to unity at DC. The bandwidth is the highest frequency at which |T| is at least
1/√2, and the peaking is the largest value of 20 log |T|. The detector's sampling is not modelled.
Its half-period delay (4 ns) would take about 2° of phase at the crossover. The loop bench's
phase-domain model (`error_response`) integrates the same loop in the state space of phase error,
C1 voltage and VCTRL, one reference period per step.

Noise is carried as the timing jitter spectrum of the oscillator's edges (s²/Hz, one-sided). The CML
divider passes time unchanged, so the same spectrum holds at the 2 GHz outputs. Each source is shaped
as below, with f_vco = N f_ref, and the jitter is the square root of the output spectrum integrated
from 10 kHz to 100 MHz.

| Source kind | Input spectrum | Shaping to output time |
|---|---|---|
| Timing at the detector input | S_t (s²/Hz) | \|T\|² |
| Reference phase | S_φ (rad²/Hz) | \|T\|² / (2π f_ref)² |
| Pump current, averaged over the cycle | S_i (A²/Hz) | \|T\|² / (Icp f_ref)² |
| VCTRL voltage, open loop | S_v (V²/Hz) | (Kvco / (2π f f_vco))² / \|1 + G\|² |
| Oscillator phase, free running | S_φ (rad²/Hz) | 1 / ((2π f_vco)² \|1 + G\|²) |

## Results

Model bench (`signoff sim signoff/easyquad.toml model`), schematics, nine points, with the pump's
output mirrors at 43 units, 161 uA at tt (chargepump note, Pump current raised for the bandwidth
rows). Bandwidth and peaking are judged at the smallest and largest Kvco over the tracking window,
VLO to VHI.

| Point | bw_mhz at min / max Kvco | Peaking (dB) | Phase margin at lock (deg) | Icp up (uA) | Estimated sources (ps rms) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, −40 °C | 1.61 / 2.38 | 1.22 | 63.5 | 160.1 | 0.222 | 151 |
| tt, 27 °C | 2.02 / 2.53 | 1.03 | 62.5 | 159.0 | 0.238 | 165 |
| tt, 125 °C | 1.89 / 2.66 | 1.01 | 62.7 | 153.4 | 0.261 | 131 |
| ss_hot, −40 °C | 1.58 / 2.55 | 1.04 | 61.1 | 132.2 | 0.283 | 140 |
| ss_hot, 27 °C | 2.09 / 2.67 | 0.86 | 59.3 | 131.9 | 0.290 | 133 |
| ss_hot, 125 °C | 1.88 / 2.79 | 0.87 | 59.6 | 127.8 | 0.311 | 130 |
| ff_cold, −40 °C | 1.61 / 2.19 | 1.48 | 64.8 | 198.6 | 0.189 | 183 |
| ff_cold, 27 °C | 1.92 / 2.30 | 1.28 | 64.6 | 196.4 | 0.199 | 155 |
| ff_cold, 125 °C | 1.95 / 2.45 | 1.19 | 65.2 | 188.5 | 0.220 | 155 |

bandwidth_low, bandwidth_high and peaking are met at every point, and the peaking at ff_cold,
−40 °C keeps only 0.02 dB of margin. The window's smallest Kvco lies at VLO at every point and is
lowest when cold, where the varactor's C-V transition sits highest in VCTRL (lcvco and coil_pi note,
Kvco). The estimated sources are the oscillator, pump, filter resistor and reference floor together
(Noise budget). The CPU column is ngspice and the script together, with two points run at once.

The fitted oscillator, filter and divider below are from the nine-point run just before the mirrors
were raised (model bench, schematics, four points at a time).

| Point | Band | VLOCK (V) | Kvco at lock / window min / max (MHz/V) | R (kOhm) | C1 / C2 (pF) | Delay (ps) | Kick floor / largest step (ps) |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 12 | 0.828 | 200 / 145 / 213 | 9.73 | 80.4 / 3.92 | 685 | 0.0154 / 0.628 |
| tt, 27 °C | 12 | 0.797 | 216 / 178 / 221 | 10.00 | 80.4 / 3.88 | 685 | 0.0168 / 0.626 |
| tt, 125 °C | 13 | 0.829 | 216 / 163 / 228 | 10.60 | 80.3 / 3.62 | 695 | 0.0135 / 0.638 |
| ss_hot, −40 °C | 11 | 0.756 | 225 / 154 / 247 | 10.98 | 90.5 / 4.26 | 881 | 0.0105 / 0.583 |
| ss_hot, 27 °C | 11 | 0.750 | 247 / 196 / 253 | 11.30 | 90.6 / 4.22 | 869 | 0.0100 / 0.588 |
| ss_hot, 125 °C | 12 | 0.816 | 237 / 171 / 259 | 11.98 | 90.4 / 4.01 | 868 | 0.0137 / 0.603 |
| ff_cold, −40 °C | 11 | 0.834 | 170 / 137 / 185 | 8.36 | 70.9 / 3.60 | 552 | 0.0199 / 0.602 |
| ff_cold, 27 °C | 12 | 0.870 | 188 / 160 / 190 | 8.60 | 70.9 / 3.55 | 556 | 0.0186 / 0.636 |
| ff_cold, 125 °C | 13 | 0.847 | 195 / 160 / 199 | 9.12 | 70.9 / 3.25 | 571 | 0.0160 / 0.623 |

## Noise budget

The source estimates are from the 40-unit run at tt, 27 °C, at the slope that gives more jitter
(model bench, schematic). With 43 units the same four sources give 0.238 ps there and 0.189 to
0.311 ps over the nine points (Results), that is 0.19 to 0.31 ps.

| Source | Budget in the plan (ps rms) | Estimate (ps rms) |
|---|---|---|
| Oscillator | 0.3 | 0.084 |
| Pump and filter resistor | 0.6 | 0.202 (pump 0.169, resistor 0.111) |
| PFD, TSPC divider, REF buffer | 0.4 | not estimated yet |
| Reference (a 125 MHz source at −150 dBc/Hz floor, stated) | 0.3 | 0.097 |
| CML divider, converters, PI unit | 0.4 | not estimated yet |
| Root sum of squares of the estimated sources | | 0.240 |

Over the nine points of the 40-unit run the oscillator gave 0.070 to 0.091 ps, the filter resistor
0.080 to 0.154 ps, the pump 0.122 to 0.236 ps and the reference floor 0.093 to 0.101 ps, together
0.191 to 0.313 ps, highest at ss_hot, 125 °C and lowest at ff_cold, −40 °C.

The PFD, the TSPC divider, the REF buffer, the CML divider, the converters and the interpolator have
no .noise estimate yet, so the bench does not print `jitter_rms_ps`. Its `jitter_estimated_rms_ps` is
the root sum of squares of the four sources above and is not the row's figure. The plot is drawn by
`tools/noise_plot.py` from the bench's `noise.npz` of the 43-unit run at tt, 27 °C.

![Phase noise by source](../phase_noise.png)

## Model bench

Every step runs on schematics with the corner's models, supply and temperature. Transient decks use
`.options klu`, and the .noise decks keep the default solver. Design decks that are compared with this
bench need signoff's `.spiceinit` lines (`ngbehavior=hsa` and others), because the same deck without
them reads the band about 5 MHz lower.

- **Bands.** lcvco with coil_pi, the levels' wire estimates, cmldiv2, four cml2cmos and an unpowered
  tspcdiv16 as its load, one transient for each band. Codes 0, 8, 16, 24 and 31 at VMID give a first
  guess, interpolated in 1/f², and the guessed band and its neighbours are swept there and back (a
  band at the edge of those gets its other neighbour in a further run). After an 8 ns lead-in two
  steps below VLO, VCTRL steps from VLO − 50 mV to one step above VHI + 50 mV and back, in steps of
  50 mV or less and 1.2 ns each. A point is the mean of its rising and falling readings, each a line
  fitted to every zero crossing of the tank in the last 0.7 ns of the step.
- **Lock point and Kvco.** A cubic fit of the nearest band gives the lock voltage and, as its slope
  there, Kvco at lock. The window's smallest and largest Kvco are central differences at every swept
  point from VLO to VHI in all three bands. An AC run of the guessed band at VMID gives the wells'
  capacitance on VCTRL.
- **Pump and filter.** The loop bench's `pump_and_filter` (`benches/loop/loop.py`) gives Icp up and
  down into VCTRL held at the lock voltage, and R, C1 and C2 from an AC fit of the filter with the
  idle pump and the wells.
- **Divider delay.** Tank edge to FB edge through cmldiv2, the feedback converter and the four TSPC
  stages at the lock point, in a 22 ns run with tspcdiv16 powered.
- **Oscillator sensitivity.** One transient at the lock point (2.5 ps steps) with three empty slots
  from 8 ns for the floor, then 20 kicks of 20 fC across the tank, 2 ns apart and each 1/20 of a
  period further along. A kick's phase step is the offset between lines fitted to the zero crossings
  in 1 ns before and 0.9 to 1.9 ns after it, compared midway between the two windows.
- **Oscillator noise.** .noise of the differential current of lcvco with OUTP, OUTN and CT held at
  the tank's voltages one period before each kick, and the coil's loss as 4kT Re(1/Z_coil).
- **Pump noise.** The detector in lock (REF and FB aligned, 100 ps edges through 200 Ω) drives the
  pump and filter for the width of the UP and DN pulses. .noise gives the filter with the idle pump
  as open-loop VCTRL voltage, and the pump's current with both sources steered into a held VCTRL.
- **Model.** Bandwidth and peaking at the window's smallest and largest Kvco (design review, R14),
  phase margin at the lock point, and the noise budget at whichever slope gives more jitter.

The bench prints `bw_mhz` at both slopes, the worse `peaking_db`, the fitted parameters and the noise
figures, and writes `fit.json` with the fitted parameters in SI units for the real-number models.

## Oscillator noise estimate

ngspice devices are silent in transient, so the oscillator's phase noise is estimated from the
impulse sensitivity h(φ) (rad/C) of the kicks and the device noise S_k(f) at each kick's bias point.
White noise counts through the mean of h² times the current noise at the carrier, with the coil's
loss added to every point. Flicker noise is the excess of S_k(f) over its value at the carrier and
counts through the mean of |h| √S_k, with every point's share taken in phase. That bounds the flicker
upconversion from above, because the .noise spectra carry no sign. The free-running phase noise is
then (mean(h² S_white) + mean(|h| √S_flicker)²) / (2π f)². Tail noise that reaches the phase through
the tank's common mode and the varactors is not counted, because it enters the held tank as a
common-mode current.

The pump's sources reach VCTRL only while UP and DN are both on, about 2 % of the cycle. Noise that
is white over the pulse keeps that duty in power, and slower noise, which stays correlated over each
pulse, keeps its square. The white level is the floor of the current spectrum above 100 MHz.

## Kvco reference

The band sweep is checked against transients at fixed VCTRL, one for each point of the sweep from its
own operating point, with 5 ps steps and the frequency over 5 ns windows from rising zero crossings.
The frequency still falls by 0.15 MHz (tt) to 0.6 MHz (ff_cold) every 5 ns at the end, but the last
window's slopes agree within about 1 % with a window 20 ns earlier. The reference took about 7.3 CPU
minutes a band at 80 ns, on scratch decks built from the bench's deck that are not in the repository.
The bench column is from the 40-unit run, with Kvco as the central difference over its own steps.

| Point | Bands | Run length (ns) | Reference Kvco over the window (MHz/V) | Bench (MHz/V) |
|---|---|---|---|---|
| tt, −40 °C | 11, 12, 13 | 80 | 149 to 214 | 145 to 213 |
| ff_cold, −40 °C | 11 | 50 | 144 to 181 | 138 to 183 in band 11, 137 to 185 in bands 10 to 12 |
| tt, 125 °C | 13 | 50 | 170 to 228 | 166 to 226 in band 13, 163 to 228 in bands 12 to 14 |

Band by band, the bench's local slopes lie from 3.5 % below to 1 % above the reference at tt,
−40 °C, from 4.2 % below to 1 % above at ff_cold, −40 °C and from 1.9 % to 0.8 % below at tt,
125 °C. The bench reads low at VLO, by 2.5 % at tt, −40 °C and 4 % at ff_cold, −40 °C. ss_hot,
−40 °C has no reference run. A 20 ns hold before the sweep read VLO 0.7 % low at tt, −40 °C, against
1.9 % with 8 ns, at about 18 CPU seconds more a point, and we kept 8 ns.

## Planted fault

`tests/faults/short_filter_resistor.patch` draws the filter resistor a tenth as long, as a slip in the
length field would. R falls to 1.25 kΩ and, at tt, 27 °C, the phase margin at lock falls from 63.7°
to 19.8° and the peaking rises from 1.05 dB to 10.97 dB, which misses `phase_margin_lock`, `peaking`
and `bandwidth_low` (`signoff sim` of the model bench at tt, 27 °C in a scratch copy with the patch,
before the there-and-back sweep and the 43-unit pump, not run at the other corners). The fault is
aimed at the own row `phase_margin_lock`, which the clean design meets at every point, because
peaking was not met at every point when the fault was chosen.

## CPU time

The plan allows 120 CPU seconds a point, and the bench is over it at every point. The band sweep and
the kick run take most of it.

| Bench state | Run | CPU |
|---|---|---|
| Five bands swept at 4 ps, kicks from 20 ns | tt, −40 °C | 126 s |
| Three bands at 5 ps, kicks from 8 ns | tt, −40 °C | 94 s |
| As above, sweeps from 20 ns | tt, −40 °C | 106 s |
| Last state before the there-and-back sweep (13 steps after 20 ns, 35.6 ns a band) | tt, −40 °C, run alone | 155 s |
| There-and-back sweep (28 steps of 1.2 ns after 8 ns, 41.6 ns a band), pump at 40 units | twelve points (the nine and the three corners at their own temperature for `phase_margin_lock`), four at a time beside a three-core job on eight cores | 1920 s by `/usr/bin/time` (user and system), 160 s a point. By the bench's own count 131 to 188 s a point, of which the band sweep took 60 to 99 s (83 to 99 s where a fourth band was swept, at tt, 27 °C and ff_cold at −40 and 125 °C), the kicks and delay 49 to 69 s and each noise or pulse run 1 to 9 s |
| Pump at 43 units, present | nine points, two at a time, ngspice and script | 130 to 183 s a point |

The loop bench's own band sweep (`oscillator` in `benches/loop/loop.py`, 46 points of 8 ns from a
fresh start) took 127 CPU seconds alone at tt, −40 °C with signoff's `.spiceinit`, more than a whole
point of this bench may take, so it is not imported.

## Failures met

| Case | Cause | Fix |
|---|---|---|
| The first points of a coarse run all read band 0. | The bank's open plates are biased from the inverted bit through 51 kΩ, so a band change took over 10 ns to reach the tank. | One transient for each band, each from its own operating point. |
| 0.8 ns windows at one point scattered by ±2 MHz, 10 % of a 50 mV step. | tspcdiv16 was running. We took its kickback at the FB rate as the cause and did not isolate it further. | The divider on its own supply, powered only in the delay run. The sweep's steps now agree within 1 %. |
| The kick run's empty slots showed 0.13 ps against kicks of 0.74 ps. | The tank's bias network settles for about 20 ns, and the kicks started at 5 ns, each compared with the line before it. | Both lines compared midway between windows of equal length, which cancels a steady drift (unit test with a drift of 1.5e-5 per ns), and kicks from 8 ns. |
| The kick run stopped on "Timestep too small" at six of the nine points. | A larger time step (3 ps) in the kick run. | The kick run keeps 2.5 ps. |
| The pump and filter gave 4.6 ps. | The first cut left out 1/(2π)² in the open-loop VCTRL shaping. | A unit test checks that shaping against the phase of Kvco/f. |
| Mirror and bias noise of the pump below 10 MHz was counted as if white. | The both-on spectrum was weighted by the duty alone, but that noise stays correlated over each 200 ps pulse. | Slow noise keeps the square of the duty. |
| A sweep from 12 ns read its first points about 1 MHz fast, and the window's smallest Kvco at tt, −40 °C as 174 MHz/V against 166 MHz/V from 30 ns. | The divider's coupling nodes and the bank's open plates settle with the tank's amplitude. | The sweep started at 20 ns (168 MHz/V), until the there-and-back sweep replaced it. |
| With the repaired lcvco the window's smallest Kvco read 69 MHz/V at tt, −40 °C and 66 MHz/V at ff_cold, −40 °C, so bandwidth_low 0.74 and 0.79 MHz and peaking 2.11 and 2.52 dB there. | The sweep jumped 0.3 V from VMID to VLO − 50 mV after 20 ns. The frequency lags a VCTRL step (about 92 % of a 50 mV step 0.5 to 1 ns after it at tt, −40 °C, nearly all after 2 ns), and the tank still drifted down by about 0.3 MHz/ns, so the first point read several MHz high and the central difference at VLO less than half the slope. | The there-and-back sweep after an 8 ns hold, whose mean cancels the lag and a steady drift (unit test with both), because a rising sweep alone from a lead-in point still read 2 to 5 % low from the drift. A line through every zero crossing in place of the count of rising edges, which scattered by about ±0.3 MHz. A coarse guess in 1/f², which found the nearest band at once at tt, −40 °C, where the linear guess needed a fourth band. The sweep now agrees with the reference within 4.2 % at every point of the window. |
| VLO or VHI went unjudged at some points (ff_cold, −40 °C read 145 MHz/V where VLO gave 138). | The first cut of the mean over both readings keyed each point by its voltage rounded to 1 µV, which moved the ends just outside the window. | Each point keeps its own voltage, and a unit test checks that both ends stay in. |
| With the new lock points the bench stopped at all three corners at 27 °C. | The 14 ns delay run gave a single FB edge, and FB's period is 8 ns. | The delay run is 22 ns. |
| With the pump at 40 units bandwidth_low was missed at ss_hot, −40 °C and tt, −40 °C (1.47 and 1.49 MHz) and peaking at ff_cold, −40 °C (1.55 dB), while bandwidth_high held at all nine points (2.03 to 2.61 MHz). | All three lie at VLO, where the varactor's slope is lowest when cold. With the reference's slopes the loop model gave 1.53 MHz at tt, −40 °C and 1.50 dB at ff_cold, −40 °C, within the bench's remaining error, so the misses stood. | The output mirrors raised to 43 units (Results). |
