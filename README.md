# easyquad

easyquad is a 2 GHz quadrature clock generator for a wide stacked-memory PHY, on SKY130 at 1.8 V. An
integer-N charge-pump PLL locks a 4.0 GHz LC oscillator to a 125 MHz reference (N = 32). A CML
divide-by-two gives I and Q, differential-to-CMOS converters bring them to full swing, and each passes
through its own binary-cascaded phase interpolator unit. An XOR detector with a clocked comparator
watches the I to Q phase, so that a sign-sign loop in the control logic can trim the Q unit while the
stack heats and cools.

```
REF ──┬──► pfd ──► chargepump ──► loopfilter ──VCTRL──► lcvco + coil_pi ──4 GHz──► cmldiv2 ─┬─ I ─┬─► cml2cmos ─► phaseinterp (code 16) ─► CLK_I
      │     ▲                         │ VBUF                                                │     └─► cml2cmos ─► tspcdiv16 ─► FB
      │     └────────────────── FB ◄──┼──────────────────────────────────────────────────────┘
      │                               └─► clkcomp x2 (V_HI, V_LO)                            └─ Q ─┬─► cml2cmos ─► phaseinterp (qcode) ─► CLK_Q
      └─► tspcdiv2 ─► CLK_SYS ─► logic (rtl/)                                                      └─► cml2cmos (dummy load)
                                          CLK_I, CLK_Q ─► quaddet ─► clkcomp ─► Q_SIGN
cgm_bias: constant-gm and flat k·VDD/R references, VMID, VLO, VHI, VCK
```

Every block is a transistor-level xschem schematic on the PDK's own devices. The coil is the one
exception: the PDK has no inductor model, so `coil_pi` is a pi model of 1 nH with Q 10 at 4 GHz, kept
outside every cell that will be drawn. `quadcore` (divider, four converters, both interpolator units)
and `easyquad_analog` (every analog cell) only wire cells together. The control logic (`rtl/`) is
synthesisable SystemVerilog on clk_sys with real-number models of the loop around it (doc/logic.md),
and `model/` holds the loop model with its noise budget (doc/notes/model.md). quadcore is drawn in
Magic by `layout/draw.py` and checked by `signoff/quadcore.toml` (doc/notes/layout.md). The benches
simulate the divider (cmldiv2) from its extraction; the converters and interpolator units keep their
schematics with wire estimates, because their extractions do not hold their rows yet. The quad bench
(`benches/quad/`) runs quadcore, quaddet and clkcomp with the logic's quadrature loop in the transient,
in CI and over its CPU budget (doc/notes/quad.md). `capbias` is a design-only cell, a bias current
referenced to the interpolator's unit capacitor, that no level uses; `make capbias-step` repeats the
runs that showed it does not set the interpolator's step (doc/notes/phaseinterp.md). The bring-up code
and the logic's OpenROAD flow are not in this state yet.

## Results

Every figure below names its bench. The figures of the osc, conv, spur, model, ramp, loop and wake benches are from the last CI run, in which every cell but the divider (cmldiv2, extracted) is simulated from its schematic. The benches run through `signoff`
at tt, ss_hot and ff_cold, and the rows marked in the specification at -40, 27 and 125 C at each.
The report of the last CI run gives every point, and the rows still open are in `signoff/pending`.

| Figure | Value | Run |
|---|---|---|
| Settling runs, phase step 1 ns and frequency step 60 mV (rows lock_settle_typical, lock_settle) | settle in 1.59 and 2.40 us at tt, 1.51 to 3.30 us at every corner | loop, every corner, transistor PFD, pump and filter with the fitted oscillator and dividers |
| Ten cycles on transistors (rows lock_hold_typical, lock_hold) | met at tt: 32 oscillator periods in every FB period, baseline 1.44 MHz from 4.000 GHz, charge ratio 0.85 (REF late) and 1.31 (early), span change within 17.8 % of the model; met at ss_hot with the schematic converters and interpolators (span change within 17.4 %, charge ratio 0.81 and 1.37); fails at ss_hot with the drawn quadcore, whose lane and feedback clocks lose edges there; unmet at ff_cold (warm-up drift 8.48 mV, early-REF span 38.6 %), listed | loop, every corner, divider extracted; the drawn quadcore in a whole-chip transient with every quadcore cell extracted, ss_hot, outside the benches |
| Three cycles on transistors (own row wake_wiring) | charge ratio 0.95, FB moves 15.8 ps against 13.7 ps in the model | wake, tt, divider extracted |
| Power with the outputs loaded (row power) | 44.8 mW | loop, tt, ten-cycle run, divider extracted |
| Model against the settling runs (row model_agreement) | 3.8 to 8.1 % | loop, every corner, model and schematic with the divider extracted |
| Band nearest 4.0 GHz, fitted lock voltage, Kvco at lock | band 12, 0.793 V, 225 MHz/V | loop, tt, divider extracted |
| Whole chip against the oscillator deck's fit | 13.7 to 16.1 MHz below it (21.9 MHz at ff_cold); the ten-cycle run places its snapshot at the chip's own lock voltage | loop, every corner |
| Pump current up, down; filter R, C1, C2 with the VCTRL node | 159, 160 uA; 10.0 kOhm, 80.4 pF, 3.88 pF | loop, tt |
| Bank, lowest and highest frequency over the control range (rows bank_low, bank_high) | 3.411 to 3.576 GHz, 4.316 to 4.462 GHz | osc, nine points |
| Smallest overlap of adjacent bands (row bank_overlap) | 115.5 MHz | osc, ff_cold, -40 C |
| Start-up gain gm Rp / 2 in band 31 (own row startup_gain) | 2.64 to 5.22, lowest at ss_hot, 125 C | osc, nine points |
| Band step near 4.0 GHz | 20.1 to 28.8 MHz | osc, nine points |
| Kvco over the window, band nearest 4.0 GHz | 145 to 254 MHz/V (plan 170 to 250) | osc, nine points |
| VCTRL step of a one-code band change through the wells | 0.01 to 0.30 mV | osc, nine points |
| Closed-loop bandwidth at the window's smallest and largest Kvco (rows bandwidth_low, bandwidth_high) | 1.59 to 2.79 MHz | model, nine points |
| Peaking (row peaking) | 0.86 to 1.48 dB | model, nine points |
| Phase margin at lock (own row phase_margin_lock) | 58.7 to 64.8 degrees | model, three corners |
| Jitter, 10 kHz to 100 MHz (row jitter) | not printed: six blocks have no noise estimate yet; oscillator, pump, filter resistor and reference floor alone give 0.19 to 0.31 ps (estimate) | model, nine points |
| Duty cycle of every converter output (row duty) | 49.31 to 50.56 % | conv, nine points |
| Duty cycle with mismatch (row duty_mismatch) | 48.11 to 51.28 % | conv, tt, 20 samples |
| Reference spur (rows ref_spur, ref_spur_mismatch) | -85.5 dBc worst of nine points, -87.9 dBc worst of 10 samples | spur, nine points and tt samples |
| Comparator decisions at 1 mV, 0.45 to 1.1 V common mode (own row comparator_range) | 0 wrong of 30 | spur, nine points |
| Window comparator strobe as timing error (own row window_strobe_time, design review R9) | 0.007 to 0.046 ps | spur, nine points |
| Comparator offset sigma | 2.09 mV | clkcomp_offset.sp, tt, 10 samples |
| Temperature ramp, -40 to 125 C in 1 ms and back (rows ramp_no_lol, ramp_no_slip) | no loss of lock, no slip | ramp, three corners, model with the logic |
| Phase after a band step (row ramp_band_step) | 0.39 to 0.54 rad | ramp, three corners |
| Lock from reset (stretch row lock_from_reset) | 11.0 to 16.1 us | ramp, three corners |
| Logic bench (row logic_bench) and reset test (row logic_reset) | 0 failures of 39 checks, 0 unknown outputs | logic, Icarus, real-number models of the three corners |
| Interpolator largest step (own row pi_step_max) | 1.41 ps at tt, 2.14 ps at ss_hot (unmet, listed), 0.84 ps at ff_cold | pi, three corners, fed by cgm_bias |
| Interpolator carry against the mean step (own rows pi_step_uniform_low, pi_step_uniform_high) | 0.32, -1.26 and 0.61 at tt, ss_hot and ff_cold (unmet, listed) | pi, three corners |
| Interpolator span either side of code 16 (own row pi_span_side) | 16.9 ps at tt, 24.3 ps at ss_hot, 9.08 ps at ff_cold (unmet, listed) | pi, three corners |
| Interpolator coherent update (own row pi_coherent_update, design review R1) | 0 edges of 96 updates outside the window at tt and ff_cold, 4 at ss_hot (unmet, listed) | pi, three corners |
| Power of one interpolator unit with its driver (own row pi_power) | 7.16 mW (unmet, listed) | pi, tt |
| Quadrature error after trim (row quad_trimmed) | with the schematic interpolator units: 0.59 to 0.89 deg at tt, 0.34 to 1.03 deg at ff_cold; 2.18, 2.81 and 5.80 deg at ss_hot 125, 27 and -40 C (unmet, listed). The row fails at every corner on the drawn quadcore, whose interpolators take no code word | quad, nine points, converters and interpolator units on their schematics, divider extracted; the drawn quadcore in a whole-chip transient with every quadcore cell extracted, at tt, ss_hot and ff_cold, outside the benches |
| Quadrature error before trim, both units at code 16 (stretch row quad_untrimmed) | 0.14 to 0.77 deg | quad, nine points |
| Quadrature error with mismatch (row quad_trimmed_mismatch) | 0.57 to 1.55 deg; before trim 0.51 to 2.39 deg | quad, tt, ten samples |
| Detector offset at the null, at the measured slope (own row quad_detector_asymmetry) | 0.07 to 0.17 deg at tt 27 and 125 C and ff_cold -40 and 27 C; 0.21 deg at tt -40 C, 0.91 deg at ff_cold 125 C, 1.66 to 4.82 deg at ss_hot (unmet, listed) | quad, nine points |
| Null near a code (own row quad_skew_trimmed, design review R2) | 0.91 deg, settled on the worse code of its pair | quad, tt, 27 C |
| Area of the drawn quadcore (stretch row area) | 328,003 um2, the same in every build | signoff run of signoff/quadcore.toml, drawn layout |

![Settling run](doc/loop_settling.png)

![Bands nearest 4.0 GHz](doc/tuning_near_4ghz.png)

![Phase noise by source](doc/phase_noise.png)

![quadcore, centre: divider, four converters and the inner ends of both units, drawn by make layout-png from the present schematics](doc/quadcore_layout.png)

The settling and tuning plots are drawn by `tools/plots.py` from the loop bench's traces at tt, and
the phase-noise plot by `tools/noise_plot.py` from the model bench's noise runs. Both need
matplotlib, which CI does not use.

## Running

```
make sim        # the loop bench at tt through signoff
make sim-osc    # the osc bench at one corner (OSC_CORNER, default tt), all three temperatures
make check      # netlists from xschem and the unit tests of the measurement code, the model and the logic
make logic      # the logic bench and reset test in Icarus
make ramp       # the ramp bench at tt
make crossings  # the cells' design decks at the crossings of the ranges (outside CI)
make layout     # quadcore drawn in Magic into build/layout, and the LVS netlists
make layout-png # the layout picture in doc/
make capbias-step # the interpolator unit on capbias at nine points (outside CI)
.ci/run         # everything CI does: build, tests, signoff run on every configuration, the pending list
```

`make netlist` writes the SPICE netlists into `build/spice/`, and `make corners` writes the corner
headers that the design decks under `benches/cells/` include. A design deck runs from the repository
root with `ngspice -b benches/cells/<deck>.sp`. `make logic-lint` and `make logic-synth` check the RTL
with Verilator and Yosys, `make model-params` writes the real-number models' parameters from the
committed bench tables, and `make model-figures` runs those benches again first.

## Tools

- `signoff` is the project's sign-off tool and must be installed. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45, xschem, GNU make, Python 3 with NumPy, and Icarus Verilog (iverilog and vvp) for the logic
  and ramp benches. The SKY130 PDK (sky130A) must be under `$PDK_ROOT`. Verilator and Yosys serve the
  RTL's lint and synthesis targets, and matplotlib the plots. CI uses none of these three.
- Magic draws and extracts quadcore and netgen matches it. The drawing script and the picture's script
  import the `klayout` Python module.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | one schematic and symbol for each cell, and the two wiring levels |
| `rtl/` | the control logic, and under `rtl/models/` its real-number models and their parameters |
| `benches/loop/` | the loop and wake benches: decks, measurement code and the script that runs them |
| `benches/osc/`, `conv/`, `spur/`, `model/`, `pi/`, `quad/` | the block benches of the oscillator, divider and converters, detector and pump, loop model, interpolator, and the quadrature path with its trim loop |
| `benches/logic/`, `ramp/` | the logic bench with its reset test, and the temperature ramp |
| `benches/cells/` | design decks of the cells |
| `model/` | the loop model and its noise shaping |
| `layout/` | the drawing script of quadcore, the picture's script and the merge of extracted parallel devices |
| `signoff/` | the sign-off configurations (the chip, and quadcore as drawn), the locked limits and the pending list |
| `tests/` | unit tests, planted faults and test inputs |
| `doc/` | design review table, logic notes, design notes of each cell and the plots |

## CI time

CI ran from a clean clone with an empty HOME in 3148 s (52.5 minutes) of wall time on 8 cores, and
printed SIGNOFF OPEN for both configurations. The spec check took 2403 s, the three faults of the chip
506 s, and the quadcore configuration's checks 27 to 96 s each. Nothing else ran on the machine. The
CPU minutes of each bench below are summed over its corners and samples from the `cpu_s` line that
each bench prints, by `tools/bench_cpu.py`, which `.ci/run` calls.

| Bench | CPU minutes | Budget in the plan |
|---|---|---|
| loop | 99.9 | 75 |
| quad | 78.8 | 95 |
| model | 32.5 | 18 |
| spur | 21.5 | 13 |
| osc | 20.6 | 18 |
| pi | 16.9 | 21 |
| wake | 9.4 | 5 |
| ramp | 5.5 | 6 |
| conv | 3.4 | 9 |
| logic | 0.5 | 11 (with firmware and flow) |
| all | 288.9 | |

The loop, model, spur, osc and wake benches are over their budgets in this run. The quad bench's runs
took 151 to 337 CPU s; in the CI run before it, with the same figures, they took 229 to 744 s and the
bench 134.7 minutes, so its CPU time moves with the machine's load. The loop bench's ten-cycle runs on
the whole chip take most of its time.
