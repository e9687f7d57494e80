# Crossings

Each block's shortest bench was run once, outside CI, where the specification's ranges cross. All runs are on the schematics.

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
