# Crossings

A crossing run takes a block's shortest bench to a combination of process, temperature, supply and passives that the three sign-off corners (tt, ss_hot and ff_cold) do not visit, to find a block that works at every corner but stops working, or misses a row, where the ranges cross. These runs are made once, outside CI, and the results below are recorded with their failures.

The two groups of runs below put the passives differently at the first two crossings. The divider and converters were run with typical resistors and capacitors there, and the other blocks with the passives moved the way signoff moves them with the transistors (high with ss, low with ff). Both groups put the passives against the transistors at the last two crossings. Each section names its own headers.

## How the divider and converters were run

The corners of the sign-off move passives with the transistors, so the passive crossings put them the other way. `make corners` keeps passives typical, so the crossing headers are written by `benches/conv/crossings.py` into `build/corner/crossing_*.spice`, in the kit's own sections (transistor parameters, `rescap/res_<low|high|typical>__cap_<...>`).

| Crossing | Transistors | Res and cap | Temperature | Supply |
|---|---|---|---|---|
| slow and cold | ss | typical | −40 C | 1.71 V |
| fast and hot at low supply | ff | typical | 125 C | 1.71 V |
| passives low against slow transistors | ss | low | 125 C | 1.71 V |
| passives high against fast transistors | ff | high | −40 C | 1.89 V |

## cmldiv2 and cml2cmos

Both blocks were run in the conv bench (`make crossings-conv`), which also drives the oscillator's smallest swing at every crossing, and cmldiv2 alone in its design deck (`benches/cells/cmldiv2_tb.sp`, with the stand-in bias of that deck). All runs are on the schematics.

| Crossing | Figure | Value | Met |
|---|---|---|---|
| slow and cold | duty, every output and both swings | 49.24 to 49.39 % | yes (48 to 52 %) |
| slow and cold | divider output, I to Q, IP swing | 2.000 GHz, 89.94 degrees, 0.72 V | yes |
| fast and hot at low supply | duty, every output and both swings | 50.47 to 50.64 % | yes |
| fast and hot at low supply | divider output, I to Q, IP swing | 2.000 GHz, 89.93 degrees, 0.65 V | yes |
| passives low, slow transistors | duty, every output and both swings | 50.05 to 50.26 % | yes |
| passives low, slow transistors | divider output, I to Q, IP swing | 2.000 GHz, 89.95 degrees, 0.56 V | yes |
| passives high, fast transistors | duty, every output and both swings | 49.97 to 50.11 % | yes |
| passives high, fast transistors | divider output, I to Q, IP swing | 2.000 GHz, 89.93 degrees, 0.84 V | yes |

The divider's swing follows its load resistors, so it is smallest with low res and slow transistors (0.56 V against 0.65 V at the fast, hot, low-supply crossing), and it still switches the converters fully. The four converters draw 7.9 to 10.4 mW over the crossings. No block stopped working, so no crossing was added as a row.

## How the quadrature path was run

`make crossings` writes one header for each crossing into build/crossing/, assembled from the kit sections of the combined SKY130 library in the way the kit's own corner sections are, but with the transistor section and the resistor and capacitor sections chosen apart. It then runs the design decks phaseinterp_tb, tspcdiv16_tb, tspcdiv2_tb and quaddet_tb on the schematic netlists with their corner include replaced, one ngspice process at a time, with signoff's .spiceinit flags for the ss models. The 16 runs took 134 s of CPU together (user and system).

| Crossing | Transistors | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | -40 C | 1.71 V | high, as signoff moves them with ss |
| ff_hot_low | ff | 125 C | 1.71 V | low, as signoff moves them with ff |
| ss_low_rc | ss | 125 C | 1.71 V | low, against the transistors |
| ff_high_rc | ff | -40 C | 1.89 V | high, against the transistors |

The tt figures come from the same decks as committed (tt, 27 C, 1.8 V, schematic). Each figure is judged against the row or design target named in its line.

## phaseinterp

The deck loads codes 0, 1, 2, 4, 8, 15, 16 and 31 in turn and measures the delay of each, so it gives the two single steps 0 to 1 and 15 to 16 and the mean step (span over 31), not all 31 steps. To see whether a code was taken, we also ran the deck once with the five selects probed at each code (same crossing headers).

| Crossing | Figure | Value | Met |
|---|---|---|---|
| tt | steps 0 to 1 and 15 to 16, mean step | 1.06, 1.60, 1.14 ps | no, the carry is over 1.44 ps (pi_step_max, already pending) |
| ss_cold | code taken | bits 4, 2 and 0 are never taken, and bits 3 and 1 only on some updates (codes 0, 1, 2, 4, 8, 15, 16, 31 read as 0, 0, 2, 0, 8, 8, 0, 0) | no, the code path stops working |
| ss_cold | span, code 0 to 31 | 0.9 ps | no |
| ss_low_rc | code taken | the same codes as at ss_cold | no, the code path stops working |
| ss_low_rc | span, code 0 to 31 | -1.1 ps | no |
| ff_hot_low | code taken | every code | yes |
| ff_hot_low | step 15 to 16 (carry) | 1.58 ps, 1.93 times the mean step of 0.82 ps | no, over 1.44 ps (pi_step_max) and outside 0.75 to 1.25 of the mean |
| ff_hot_low | step 0 to 1 | 0.72 ps, 0.89 of the mean | yes |
| ff_hot_low | span around code 16 | 13.4 ps below, 11.9 ps above | no, under the 12 ps above code 16 that the architecture asks at ff_cold |
| ff_high_rc | code taken | every code | yes |
| ff_high_rc | step 15 to 16 (carry) | 2.56 ps, 1.96 times the mean step of 1.31 ps | no, over 1.44 ps (pi_step_max) and outside 0.75 to 1.25 of the mean |
| ff_high_rc | step 0 to 1 | 1.14 ps, 0.87 of the mean | yes |
| ff_high_rc | span around code 16 | 21.4 ps below, 19.0 ps above | yes |
| ff_high_rc | power of one unit with its driver | 6.78 mW | over the 6 mW budget, no row at this point |

Delay at code 16 is 746, 593, 719 and 474 ps at the four crossings (605 ps at tt). Power is 5.4, 5.7 and 5.5 mW at ss_cold, ff_hot_low and ss_low_rc. At ff_high_rc the operating point needed true gmin stepping after dynamic gmin stepping failed, and the transient then ran normally.

Both slow crossings fail the same way as ss_hot (design review R22): the path from LOAD to the capture latch is too slow, so the captured word loses bits. The trim range then collapses to one or two bits, so the quadrature loop cannot work there. Both fast crossings show the carry step of the trim through the input buffer growing with fast transistors, as at ff_cold. Neither is a small change, and both belong to the rework of the code path and the carry (rows pi_coherent_update and pi_step_max), so we left the cell as it is. Every figure of this section is of the unit before the R22 repair of its code path, and these crossings were not rerun on the repaired unit; the pi bench at ss_hot -40 C (ss, 1.71 V) takes every bit since the repair (signoff/pending, row crossings).

## tspcdiv16

| Crossing | Divide ratio | CLK to OUT rising, falling (ps) | Power (uW) | Met |
|---|---|---|---|---|
| tt | 16 | 475, 508 | 155 | yes |
| ss_cold | 16 | 624, 660 | 135 | yes |
| ff_hot_low | 16 | 439, 475 | 144 | yes |
| ss_low_rc | 16 | 612, 683 | 145 | yes |
| ff_high_rc | 16 | 379, 393 | 165 | yes |

The divider contains no resistor or capacitor of the kit, so ss_low_rc gives the ss_hot figures of its notes and ff_high_rc those of ff_cold. Its delay enters the loop model, which must take it at the corner it runs.

## tspcdiv2

| Crossing | Divide ratio | CLK to OUT rising, falling (ps) | Power (uW) | Met |
|---|---|---|---|---|
| tt | 2 | 221, 243 | 6.3 | yes |
| ss_cold | 2 | 297, 306 | 5.7 | yes |
| ff_hot_low | 2 | 198, 227 | 5.8 | yes |
| ss_low_rc | 2 | 271, 346 | 5.8 | yes |
| ff_high_rc | 2 | 186, 182 | 6.8 | yes |

It divides correctly at both hot crossings, so its dynamic nodes hold through the 4 ns half period there.

## quaddet

The deck now also prints the common mode of AVGP and AVGN at 90 degrees (common_mode), which the comparator sees. The offset is judged against the 0.2 degree (0.28 ps) share of ripple and XOR/XNOR asymmetry in the quadrature budget, and the common mode against the comparator input range of 0.45 to 1.1 V of design review R23.

| Crossing | Slope (mV/ps) | Offset (ps) | Ripple at 90 degrees, 5 ps away (mV pp) | Settling to 1 mV (ns) | Common mode (V) | Power (mW) | Met |
|---|---|---|---|---|---|---|---|
| tt | 19.6 | +0.08 | 0.60, 0.90 | 25.2 | 0.78 | 0.79 | yes |
| ss_cold | 19.6 | +0.04 | 0.46, 1.15 | 27.5 | 0.61 | 0.61 | yes, see below |
| ff_hot_low | 18.8 | +0.00 | 0.71, 0.86 | 23.2 | 0.83 | 0.77 | yes |
| ss_low_rc | 25.3 | +0.03 | 0.67, 1.08 | 26.5 | 0.82 | 0.68 | yes |
| ff_high_rc | 17.4 | -0.01 | 0.44, 0.83 | 25.7 | 0.82 | 0.92 | yes |

At ss_cold the common mode is 0.61 V, 0.24 V under VDD/2, which is the case of design review R26. It lies inside the range that R23 asks of the comparator, but the comparator as it stands has not been run there. The slope varies from 17.4 to 25.3 mV/ps over the crossings, so the model must take it from the corner it runs.

## lcvco

The osc bench ran one point at each crossing. For the two crossings of process, temperature and supply the passives move with the transistors as signoff moves them (high with ss, low with ff). The two passive crossings put them the other way at the corner's own temperature and supply. The point at ss, −40 C was run with `signoff sim signoff/easyquad.toml osc --corner ss_hot --at temp=-40`. The others ran `benches/osc/osc.py` directly with the signoff variables set by hand and a header of the kit's sections with the res and cap sections swapped (the same swap that signoff makes), and the ss, −40 C point was repeated that way, which reproduced signoff's figures exactly. Each point took 96 to 105 CPU seconds.

| Crossing | Transistors, passives, temp, supply | Figure | Value | Met |
|---|---|---|---|---|
| slow and cold | ss, high, −40 C, 1.71 V | f_min, f_max, smallest overlap | 3.448 GHz, 4.469 GHz, 130.8 MHz | yes |
| slow and cold | | start-up gain | 3.63 | yes |
| slow and cold | | band step near 4.0 GHz | 28.3 to 28.9 MHz | yes (20 to 30 MHz) |
| slow and cold | | Kvco over the window | 157 to 242 MHz/V | no (170 to 250 MHz/V) |
| fast and hot at low supply | ff, low, 125 C, 1.71 V | f_min, f_max, smallest overlap | 3.611 GHz, 4.434 GHz, 127.6 MHz | yes |
| fast and hot at low supply | | start-up gain | 3.71 | yes |
| fast and hot at low supply | | band step near 4.0 GHz | 20.2 to 20.6 MHz | yes |
| fast and hot at low supply | | Kvco over the window | 183 to 217 MHz/V | yes |
| passives low, slow transistors | ss, low, 125 C, 1.71 V | f_min, f_max, smallest overlap | 3.602 GHz, 4.407 GHz, 134.9 MHz | yes |
| passives low, slow transistors | | start-up gain | 3.58 | yes |
| passives low, slow transistors | | band step near 4.0 GHz | 19.6 to 19.8 MHz | no (20 to 30 MHz) |
| passives low, slow transistors | | Kvco over the window | 198 to 218 MHz/V | yes |
| passives high, fast transistors | ff, high, −40 C, 1.89 V | f_min, f_max, smallest overlap | 3.445 GHz, 4.456 GHz, 118.9 MHz | yes |
| passives high, fast transistors | | start-up gain | 4.11 | yes |
| passives high, fast transistors | | band step near 4.0 GHz | 28.7 to 29.5 MHz | yes |
| passives high, fast transistors | | Kvco over the window | 165 to 221 MHz/V | no |

The bank rows and the start-up gain hold at every crossing. The band step follows the MIM corner, so it is smallest with low passives (19.6 MHz) and largest with high ones (29.5 MHz). A step under 20 MHz costs only tracking resolution, and the step limit that protects the 1 rad phase row is the upper one. The Kvco misses are the same as at the sign-off corners, where the varactor's transition moves with temperature (doc/notes/lcvco.md). No block stopped working, so no crossing was added as a row. The step and Kvco misses are listed in the lcvco note.

## cgm_bias

`benches/cells/cgm_bias_tb.sp` (operating points) and `benches/cells/cgm_bias_startup.sp` (a 10 ns and a 10 us supply ramp, and PD falling at 2 us) ran at the same four crossings with the header swapped, in plain ngspice with signoff's .spiceinit flags. Each deck took under 2 CPU seconds. Start-up is judged against the 2 us that the sequencer gives the bias after reset, as the time for each output to stay within 1 % of its final value.

| Crossing | ITAIL_REF, ICP_REF (uA) | VMID (V) | Settling after the fast ramp, NBIAS / ITAIL_REF / VMID (us) | Settling after PD (us) | Met |
|---|---|---|---|---|---|
| slow and cold | 83.5, 12.42 | 0.7557 | 0.20 / 1.50 / 1.02 | 0.22 / 1.56 / 1.01 | yes |
| fast and hot at low supply | 104.9, 15.59 | 0.7578 | 0.19 / 0.72 / 0.66 | 0.18 / 0.69 / 0.64 | yes |
| passives low, slow transistors | 105.9, 15.74 | 0.7572 | 0.24 / 0.69 / 0.65 | 0.23 / 0.74 / 0.64 | yes |
| passives high, fast transistors | 93.5, 13.93 | 0.8373 | 0.08 / 1.16 / 1.01 | 0.07 / 1.17 / 1.01 | yes |

The cell starts in every case. The flat currents follow VDD over the resistor corner as designed (83.5 uA with high resistors at 1.71 V, 105.9 uA with low ones), and the slow ramp leaves ITAIL_REF settled within 0.23 us of the ramp's end. The slowest settling, 1.56 us for ITAIL_REF after PD at ss and −40 C, is inside the 2 us wait. VMID stays 1.4 to 3.5 mV below its ladder tap, and ITAIL_REF sits at 0.39 V at ss and −40 C, above the 0.25 V at which its sink leaves saturation.

## How the pump, detector, filter and comparator were run

`make crossings` ran each design deck (pfd_tb, chargepump_tb, loopfilter_tb and clkcomp_tb) with the same headers as the quadrature path above (passives moved with the transistors at the first two crossings, against them at the last two). The four decks took 206 CPU seconds for all four crossings together. In the tables below ss_rc_low and ff_rc_high are the crossings named ss_low_rc and ff_high_rc above.

## pfd

Deck `benches/cells/pfd_tb.sp` (pfd loaded by chargepump and loopfilter). The detector works if both pulses at zero error lie between 80 and 400 ps, so there is no dead zone and the pump's switches settle, and if it detects frequency (UP high over half the time and DN under 5 % with FB at 100 MHz).

| Crossing | UP / DN width at zero error (ps) | Reset delay (ps) | UP / DN high, FB at 100 MHz (%) | Met |
|---|---|---|---|---|
| ss_cold | 175 / 271 | 146 | 55.3 / 2.5 | yes |
| ff_hot_low | 124 / 202 | 118 | 54.8 / 1.8 | yes |
| ss_rc_low | 164 / 269 | 154 | 55.1 / 2.4 | yes |
| ff_rc_high | 99 / 162 | 93 | 54.7 / 1.4 | yes |

## chargepump

Deck `benches/cells/chargepump_tb.sp` (static currents, VCTRL held by a source, an ideal 15 uA reference). We hold Icp up and down to the ±7 % that the architecture allows for Icp·R (140 to 160 µA around 150 µA) over the pump's control range of 0.35 to 1.35 V. These runs were made on the 40-unit pump (150 uA); the pump now has 43-unit output mirrors (doc/notes/chargepump.md), which scale every current below by 43/40, and the crossings were not run again.

| Crossing | Icp up over 0.35 to 1.35 V (µA) | Icp down over 0.35 to 1.35 V (µA) | Worst VBUF minus VCTRL (mV) | Met |
|---|---|---|---|---|
| ss_cold | 142.7 to 146.0 | 139.4 to 147.1 | -3.0 | no: Icp down 139.4 µA at 0.35 V |
| ff_hot_low | 143.2 to 148.6 | 142.0 to 151.8 | 29.4 at 0.35 V, DN on | yes for Icp; offset listed |
| ss_rc_low | 142.8 to 148.2 | 140.9 to 150.0 | 6.0 at 0.35 V | yes |
| ff_rc_high | 145.8 to 148.0 | 141.2 to 152.7 | 10.4 at 0.35 V | yes |

Listed, not mended:

- At ss_cold the down current is 139.4 µA at 0.35 V, 0.4 % beyond -7 %, from channel-length modulation in MNDN at the bottom of the range. The loop locks at 0.74 to 0.85 V at every corner (spur bench), where it is 146.3 µA.
- At ff_hot_low the buffer's VBUF sits 29.4 mV above VCTRL at 0.35 V with DN on, against 10.4 mV at the corners, and 4.7 mV at 0.8 V. The n-input half of the folded buffer is starved there. It shifts the window comparators' threshold at VLO by about 12 mV (3 MHz of oscillator frequency).
- Leakage into VCTRL with EN low is -650 to -883 pA at ff_hot_low. EN is low only while the filter is preset.

## loopfilter

Deck `benches/cells/loopfilter_tb.sp` (with a real cgm_bias as the VMID source). The passives move with their own corner here.

| Crossing | Preset settling to 1 mV from 0.3 / 1.4 V (µs) | R (kOhm) | C1 (pF) | VCTRL node (pF) | Droop bound over 1 µs (µV) | Met |
|---|---|---|---|---|---|---|
| ss_cold | 1.90 / 2.35 | 10.98 | 89.9 | 2.84 | 0.84 | yes, settling listed |
| ff_hot_low | 0.74 / 0.77 | 9.11 | 70.7 | 2.23 | 22 | yes |
| ss_rc_low | 0.85 / 0.89 | 8.97 | 70.7 | 2.23 | 22 | yes |
| ff_rc_high | 1.41 / 1.36 | 11.15 | 89.9 | 2.84 | 1.1 | yes |

The preset takes 2.35 µs to settle within 1 mV at ss_cold, against 1.05 to 1.17 µs at the corners, because the high resistors and capacitors and the cold cgm_bias buffer slow it together. No row holds it. Band search counts in windows of 62.5 MHz at the oscillator, and 1 mV is 0.25 MHz, so the search does not see it. The spread of R and C1 is the kit's and is left to the model bench's bandwidth rows.

## clkcomp

Deck `benches/cells/clkcomp_tb.sp` (1 mV changing sign on every strobe, 1 kohm from each input source, 62.5 MHz). The comparator must follow the sign within the 8 ns high phase at every input level from 0.45 to 1.3 V. Kickback is the net charge into INP over 4 ns after the rising strobe.

| Crossing | Decisions at 0.45, 0.6, 0.9, 1.1, 1.3 V | Slowest CLK to OUT (ns) | Net kickback per strobe (fC) | Met |
|---|---|---|---|---|
| ss_cold | all correct | 3.23 at 1.3 V | -2.0 to 5.4 | yes |
| ff_hot_low | all correct | 3.28 at 1.3 V | -2.4 to 2.0 | yes |
| ss_rc_low | all correct | 4.07 at 1.3 V | -4.2 to -0.6 | yes |
| ff_rc_high | all correct | 2.49 at 0.45 V | 0.5 to 11.3 | yes |
