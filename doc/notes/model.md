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
  VMID for a first guess, then the guessed band and its neighbours with VCTRL held at VMID for 20 ns
  and then stepped from VLO − 50 mV to VHI + 50 mV in steps of 50 mV or less (1.2 ns each, the last
  0.9 ns measured). A band at the edge of those swept gets its other neighbour in a further run. The
  lock voltage comes from a cubic fit of the nearest band. Kvco at lock is the fit's slope there, and
  the window's smallest and largest Kvco are central differences at every swept point from VLO to VHI
  in all three bands. The VCTRL capacitance of the varactor wells comes from an AC run of the guessed
  band at VMID.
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

Model bench (`signoff sim signoff/easyquad.toml model -j 2`), schematics, each point as corner and
temperature. Bandwidth and peaking are judged at the window's smallest and largest Kvco. The rows
`bandwidth_low`, `bandwidth_high` and `peaking` are missed where the window's Kvco spreads beyond
about 2 to 1, because lcvco's varactor slope falls at the window's ends, most of all when hot.

| Point | Band | VLOCK (V) | Kvco at lock / window min / max (MHz/V) | Icp up / down (uA) | R (kOhm) | C1 / C2 (pF) | Delay (ps) | Bandwidth at min / max Kvco (MHz) | Peaking (dB) | Phase margin at lock (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 °C | 17 | 0.804 | 235 / 168 / 242 | 149.0 / 150.9 | 9.73 | 80.4 / 3.53 | 655 | 1.71 / 2.51 | 1.13 | 64.3 |
| tt, 27 °C | 17 | 0.820 | 243 / 176 / 246 | 147.9 / 150.1 | 10.00 | 80.4 / 3.49 | 654 | 1.84 / 2.61 | 1.05 | 63.7 |
| tt, 125 °C | 17 | 0.850 | 183 / 89 / 256 | 142.7 / 145.3 | 10.60 | 80.3 / 3.24 | 684 | 0.94 / 2.79 | 1.58 | 66.4 |
| ss_hot, -40 °C | 11 | 0.739 | 266 / 163 / 312 | 123.1 / 123.6 | 10.98 | 90.5 / 3.87 | 833 | 1.55 / 2.98 | 1.02 | 61.6 |
| ss_hot, 27 °C | 11 | 0.741 | 308 / 227 / 314 | 122.7 / 123.5 | 11.30 | 90.6 / 3.83 | 818 | 2.25 / 3.06 | 0.80 | 58.9 |
| ss_hot, 125 °C | 11 | 0.732 | 279 / 123 / 331 | 119.0 / 119.8 | 11.98 | 90.4 / 3.61 | 834 | 1.21 / 3.30 | 1.11 | 60.2 |
| ff_cold, -40 °C | 22 | 0.858 | 195 / 99 / 197 | 184.8 / 188.3 | 8.36 | 70.9 / 3.22 | 531 | 1.11 / 2.15 | 1.89 | 66.1 |
| ff_cold, 27 °C | 22 | 0.869 | 199 / 134 / 202 | 182.8 / 186.5 | 8.60 | 70.9 / 3.16 | 541 | 1.49 / 2.25 | 1.48 | 66.1 |
| ff_cold, 125 °C | 22 | 0.892 | 152 / 75 / 202 | 175.3 / 179.6 | 9.12 | 70.9 / 2.90 | 565 | 0.89 / 2.27 | 2.06 | 67.3 |

Noise budget at tt, 27 °C (model bench, schematic, at the slope that gives more jitter):

| Source | Budget in the plan (ps rms) | Estimate (ps rms) |
|---|---|---|
| Oscillator | 0.3 | 0.081 |
| Pump and filter resistor | 0.6 | 0.211 (pump 0.175, resistor 0.117) |
| PFD, TSPC divider, REF buffer | 0.4 | not estimated yet |
| Reference (a 125 MHz source at −150 dBc/Hz floor, stated) | 0.3 | 0.102 |
| CML divider, converters, PI unit | 0.4 | not estimated yet |
| Root sum of squares of the estimated sources | | 0.248 |

Over the nine points the estimated sources add up to 0.191 to 0.362 ps:

| Point | Oscillator | Filter resistor | Pump | Reference floor | Root sum of squares (ps rms) | Kick floor / largest step (ps) |
|---|---|---|---|---|---|---|
| tt, -40 °C | 0.071 | 0.102 | 0.170 | 0.100 | 0.233 | 0.0058 / 0.588 |
| tt, 27 °C | 0.081 | 0.117 | 0.175 | 0.102 | 0.248 | 0.0086 / 0.615 |
| tt, 125 °C | 0.097 | 0.140 | 0.192 | 0.105 | 0.277 | 0.0053 / 0.670 |
| ss_hot, -40 °C | 0.105 | 0.128 | 0.248 | 0.108 | 0.317 | 0.0172 / 0.944 |
| ss_hot, 27 °C | 0.122 | 0.146 | 0.244 | 0.109 | 0.328 | 0.0109 / 0.951 |
| ss_hot, 125 °C | 0.136 | 0.175 | 0.263 | 0.113 | 0.362 | 0.0080 / 0.965 |
| ff_cold, -40 °C | 0.070 | 0.082 | 0.124 | 0.096 | 0.191 | 0.0165 / 0.624 |
| ff_cold, 27 °C | 0.079 | 0.095 | 0.131 | 0.098 | 0.205 | 0.0193 / 0.631 |
| ff_cold, 125 °C | 0.089 | 0.112 | 0.142 | 0.098 | 0.224 | 0.0084 / 0.648 |

![Phase noise by source](../phase_noise.png)

`doc/phase_noise.png` is drawn by `tools/noise_plot.py` from the bench's `noise.npz` at tt, 27 °C.

The PFD, the TSPC divider, the REF buffer, the CML divider, the converters and the interpolator have
no .noise estimate yet, so the bench does not print `jitter_rms_ps`. Its `jitter_estimated_rms_ps`
is the root sum of squares of the four sources above and is not the row's figure.

## Planted fault

`tests/faults/short_filter_resistor.patch` draws the filter resistor a tenth as long, as a slip in the
length field would. R falls to 1.25 kΩ and, at tt, 27 °C, the phase margin at lock falls from
63.7° to 19.8° and the peaking rises from 1.05 dB to 10.97 dB (`signoff sim` of the model bench at
tt, 27 °C in a scratch copy with the patch, which misses `phase_margin_lock`, `peaking` and
`bandwidth_low`). The fault was not run at the other corners. The fault is aimed at the own row `phase_margin_lock`, which the clean design meets at every
point, because peaking is not met everywhere yet.

## CPU time

CPU seconds of each ngspice session at each point, from the nine-point run above with two points
running side by side:

| Point | Bands | Band sweep | Kicks and delay | Tank noise | Detector pulses | Pump noise | ngspice total (CPU s) |
|---|---|---|---|---|---|---|---|
| tt, -40 °C | 10 | 40 | 49 | 8 | 5 | 1 | 112 |
| tt, 27 °C | 9 | 40 | 46 | 1 | 5 | 1 | 102 |
| tt, 125 °C | 10 | 42 | 43 | 1 | 5 | 1 | 103 |
| ss_hot, -40 °C | 11 | 38 | 42 | 4 | 4 | 1 | 101 |
| ss_hot, 27 °C | 10 | 43 | 46 | 1 | 4 | 1 | 106 |
| ss_hot, 125 °C | 12 | 49 | 44 | 1 | 4 | 1 | 111 |
| ff_cold, -40 °C | 10 | 41 | 44 | 6 | 3 | 1 | 105 |
| ff_cold, 27 °C | 10 | 40 | 40 | 1 | 4 | 1 | 96 |
| ff_cold, 125 °C | 10 | 38 | 41 | 1 | 4 | 1 | 95 |

The run took 1260 CPU seconds (`/usr/bin/time`, user and system) for twelve points, the nine above
and the three corners at their own temperature for the `phase_margin_lock` row, with the pump fit,
Python and signoff's own work, so 105 s a point against 120. A single point run alone took 106 to
122 s (tt, −40 °C and the fault run at tt, 27 °C), so the bench sits at the edge of its budget. The kick run and the band sweep are most
of it. The loop bench's own band sweep (`oscillator` in `benches/loop/loop.py`, 46 points of 8 ns
each from a fresh start) took 127 CPU seconds alone at tt, −40 °C with signoff's `.spiceinit`, more
than a whole point of this bench may take, so it is not imported. Its Kvco at lock read 251 MHz/V
and its window 174 to 256 MHz/V there, against 235 and 168 to 242 MHz/V from the settled sweep
here.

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
