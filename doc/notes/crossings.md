# Crossings

Each block's shortest design deck was run once at the crossings of the specification's ranges, outside CI, with `make crossings` on the schematics. The corner headers of `make corners` keep the passives typical, so this target writes its own headers (`build/corner/cross_*.spice`), which include the kit's res and cap sections the way signoff's headers do for its corners.

| Crossing | Transistors | Resistors and capacitors | Temperature (C) | Supply (V) |
|---|---|---|---|---|
| ss_cold | ss | high | -40 | 1.71 |
| ff_hot_low | ff | low | 125 | 1.71 |
| ss_rc_low | ss | low | 125 | 1.71 |
| ff_rc_high | ff | high | -40 | 1.89 |

The last two put the passives against the transistors at the corners' own temperature and supply. The four decks took 206 CPU seconds for all four crossings together.

## pfd

Deck `benches/cells/pfd_tb.sp` (pfd loaded by chargepump and loopfilter). The detector works if both pulses at zero error lie between 80 and 400 ps, so there is no dead zone and the pump's switches settle, and if it detects frequency (UP high over half the time and DN under 5 % with FB at 100 MHz).

| Crossing | UP / DN width at zero error (ps) | Reset delay (ps) | UP / DN high, FB at 100 MHz (%) | Met |
|---|---|---|---|---|
| ss_cold | 175 / 271 | 146 | 55.3 / 2.5 | yes |
| ff_hot_low | 124 / 202 | 118 | 54.8 / 1.8 | yes |
| ss_rc_low | 164 / 269 | 154 | 55.1 / 2.4 | yes |
| ff_rc_high | 99 / 162 | 93 | 54.7 / 1.4 | yes |

## chargepump

Deck `benches/cells/chargepump_tb.sp` (static currents, VCTRL held by a source, an ideal 15 uA reference). We hold Icp up and down to the ±7 % that the architecture allows for Icp·R (140 to 160 µA around 150 µA) over the pump's control range of 0.35 to 1.35 V.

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
