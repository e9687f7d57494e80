# Crossings

Each block's shortest bench was run once, outside CI, where the specification's ranges cross. The corners of the sign-off move passives with the transistors, so the passive crossings put them the other way. `make corners` keeps passives typical, so the crossing headers are written by `benches/conv/crossings.py` into `build/corner/crossing_*.spice`, in the kit's own sections (transistor parameters, `rescap/res_<low|high|typical>__cap_<...>`).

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
