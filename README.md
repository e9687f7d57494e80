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

RESULTS_TABLE

![Settling run](doc/loop_settling.png)

![Bands nearest 4.0 GHz](doc/tuning_near_4ghz.png)

Both plots are drawn by `tools/plots.py` from the traces of the loop bench at tt.

## Running

```
make sim      # the loop bench at tt through signoff, about 22 minutes on three cores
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

CI_TIME
