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
      └─► tspcdiv2 ─► CLK_SYS                                                                      └─► cml2cmos (dummy load)
                                          CLK_I, CLK_Q ─► quaddet ─► clkcomp ─► Q_SIGN
cgm_bias: constant-gm and flat k·VDD/R references, VMID, VLO, VHI, VCK
```

Every block is a transistor-level xschem schematic on the PDK's own devices. The coil is the one
exception: the PDK has no inductor model, so `coil_pi` is a pi model of 1 nH with Q 10 at 4 GHz, kept
outside every cell that will be drawn. `quadcore` (divider, four converters, both interpolator units)
and `easyquad_analog` (every analog cell) only wire cells together. The control logic, the loop model
with its noise budget, the bring-up code and the layout of quadcore are not built yet.

## Results

Each figure names its run. "loop" is the loop bench at the given corner on the schematics (`make sim`
runs it at tt); "pi" is the interpolator update bench. Every corner's figures are in the sign-off
report that `.ci/run` prints, and the rows still open are in `signoff/pending`.

| Figure | Value | Run |
|---|---|---|
| Settling run (row lock_settle_typical) | locks, settles in 0.87 us from a 1 ns error at VMID | loop, tt, transistor PFD, pump and filter with the fitted oscillator and dividers |
| Ten cycles on transistors (row lock_hold_typical) | 32 oscillator periods in every FB period in both runs; pump charge -50 fC with REF 200 ps late, +270 fC with REF 200 ps early | loop, tt, schematic |
| Power with the outputs loaded (row power) | 31.4 mW | loop, tt, schematic |
| Settling run against the linear model (row model_agreement) | 9.2 % (0.87 against 0.79 us) | loop, tt, model and schematic |
| Band nearest 4.0 GHz | band 17, locks at VCTRL 0.810 V | loop, tt, schematic |
| Kvco at lock, and over the window | 257 MHz/V, 188 to 259 MHz/V | loop, tt, schematic |
| Oscillator at the fitted lock voltage | within 0.04 MHz of 4.000 GHz | loop, tt, schematic |
| Start-up gain gm Rp / 2 in band 31 | 2.82 at tt, 1.86 at ss_hot (unmet, listed) | loop, tt and ss_hot, schematic |
| Pump current up, down | 148, 150 uA | loop, tt, schematic |
| Filter R, C1, C2 with the VCTRL node | 10.0 kOhm, 80.4 pF, 3.49 pF | loop, tt, AC fit of the netlist |
| Divider chain delay, tank to FB | 722 ps | loop, tt, schematic |
| Interpolator mean step, largest step | 1.15 ps, 1.65 ps at the 15 to 16 carry (unmet, listed) | pi, tt, schematic |
| Interpolator coherent update (design review R1) | 66 of the edges of 96 updates outside the window (unmet, listed) | pi, tt, schematic |
| ss_hot | both lock runs pass, model agreement 4.7 %, 27.1 mW | loop, ss_hot, schematic |
| ff_cold | both lock runs pass, model agreement 6.0 %, start-up gain 4.01, 36.3 mW | loop, ff_cold, schematic |

![Settling run](doc/loop_settling.png)

![Bands nearest 4.0 GHz](doc/tuning_near_4ghz.png)

Both plots are drawn by `tools/plots.py` from the traces of the loop bench at tt.

## Running

```
make sim      # the loop bench at tt through signoff, about 25 minutes on three cores
make check    # netlists from xschem and the unit tests of the measurement code and the model
.ci/run       # everything CI does: build, tests, signoff run on every configuration, the pending list
```

`make netlist` writes the SPICE netlists into `build/spice/`, and `make corners` writes the corner
headers that the design decks under `benches/cells/` include. A design deck runs from the repository
root with `ngspice -b benches/cells/<deck>.sp`.

## Tools

- `signoff` is the project's sign-off tool and must be installed. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45, xschem, GNU make and Python 3 with NumPy. The SKY130 PDK (sky130A) must be under
  `$PDK_ROOT`. `tools/plots.py` also needs matplotlib, which CI does not use.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | one schematic and symbol for each cell, and the two wiring levels |
| `benches/loop/` | the loop bench: decks, measurement code and the script that runs them |
| `benches/pi/` | the interpolator update bench |
| `benches/cells/` | design decks of the cells |
| `model/` | the linear loop model |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, planted faults and test inputs |
| `doc/` | design review table, logic rules, design notes of each cell and the plots |

## CI time

The last run of `.ci/run`, on a clean clone with an empty HOME and nothing else running, took
4101 s (68 minutes) of wall time, against an aim of 30 minutes. Its spec check ran the loop and pi
benches at three corners side by side in 2240 s, and the planted fault then ran the loop bench at tt
again in 1854 s. The loop bench takes 48 to 66 CPU minutes a corner on this machine (measured with
`signoff sim` at each corner), most of it in the two ten-cycle runs, whose time is dominated by the two
interpolator units. The pi bench takes 8 to 14 CPU minutes a corner.
