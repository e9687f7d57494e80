# Control logic

The control logic (`rtl/easyquad_logic.sv`) runs on clk_sys, the 62.5 MHz REF / 2 from tspcdiv2, which
runs before the loop locks. It brings the analog part up, searches the oscillator bank, declares and
watches lock, steps the band as the control voltage drifts, and trims the Q interpolator with a
sign-sign loop. A few registers of the band counter run on fb_clk. Everything else is one clock
domain, with an APB slave on clk_sys for the registers.

| File | Contents |
|---|---|
| `rtl/easyquad_logic.sv` | top level, reset release, input synchronisers, APB registers |
| `rtl/sequencer.sv` | start-up sequence, band search, lock detection, the band register |
| `rtl/window_counter.sv` | FB counting windows, the FB-domain registers and the count crossing |
| `rtl/tracking.sv` | window comparator strobe and band tracking |
| `rtl/quad_loop.sv` | quadrature comparator strobe, sign-sign loop, qcode and qload |
| `rtl/sync_bit.sv` | two-flop synchroniser |
| `rtl/files.f` | the file list in compile order |

Yosys with read_slang synthesises the block without a latch (`make logic-synth`, 349 flip-flops
and 2248 generic cells before mapping to sky130_fd_sc_hd). Verilator lints it clean with -Wall
(`make logic-lint`).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk_sys | in | 62.5 MHz, REF / 2 |
| rst_n | in | asynchronous reset, released on clk_sys |
| fb_clk | in | 125 MHz feedback clock from tspcdiv16 |
| band[4:0] | out | bank code, a higher code adds capacitance |
| qcode[4:0], qload | out | Q unit code and its load toggle |
| cp_en, preset, pd | out | pump enable, filter preset to VMID, analog power-down |
| strobe_q, strobe_w | out | clocks of the quadrature and window comparators |
| q_sign | in | high when Q lags I by more than a quarter period |
| v_hi, v_lo | in | VCTRL above VHI, VCTRL below VLO |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB |
| prdata[31:0], pready, pslverr | out | APB, always ready, never an error |

q_sign, v_hi and v_lo are latched comparator outputs and pass through two-flop synchronisers.
Every output comes from a flip-flop. A decode of the sequencer state could otherwise pulse preset
while two state bits change, which would short the filter to VMID for a moment.

## Start-up and band search

After reset pd is low, preset is high and the pump is off for 2 us (125 cycles) while the bias settles.
Band search then counts FB against REF with the filter held at VMID:

- Bits 4 to 2 are set in turn and kept when a 64-cycle window counts 64 or more (the band runs fast
  or on target, so it needs the capacitance).
- Bits 1 and 0 do the same with 256-cycle windows.
- The logic then steps one code at a time toward the target, with a 256-cycle window at each code,
  until the count error changes sign or is zero, at most three steps. It keeps the nearer of the
  last two codes. The first error is taken from the window of the last fine trial that was kept,
  because that window counted the same code, and the code is counted anew only when neither fine
  bit was kept. Equal and opposite errors (+1 and -1) are common because a count is uncertain by
  one, so both codes are then counted once more and the sums decide.
- If the kept code is more than the tolerance (2 counts, 31 MHz at the oscillator) from the target,
  the search ends with the "band search failed" status, the pump stays off and preset stays high.

No window opens until five cycles after a band change, so the registered band output and the bank
have settled. Every window has a clk_sys time-out of twice its length, and a window that times out
counts zero. During the search that ends calibration with the "no feedback clock" status. After lock
it counts as a wrong window. Both failure states hold until a recalibration is written.

The search takes 8.6 to 17.5 us from the end of reset, and lock follows a few windows later.

## Lock and loss of lock

When the search succeeds, preset is released and the pump is enabled. Lock is declared after four
64-cycle windows in a row that each count exactly 64. Once locked, back-to-back 256-cycle windows
watch the loop, and any window off by one or more flags loss of lock, which sets the sticky status bit
and returns to the four-window lock declaration with the band kept.

The window counter counts FB on its falling edge. The window gate is launched on a clk_sys rising
edge, which lies near the REF and FB rising edges in lock, so the gate changes half an FB period
(4 ns) away from every counted edge and a locked window reads exactly its length. The loop can then
take a phase excursion of about 3 ns at the detector without a wrong count. The gate passes two FB
flip-flops before it enables the counter, which delays both ends of the window equally. When the gate
falls, the FB side toggles a flag that crosses into clk_sys through two flip-flops, and clk_sys reads
the count only after that, so the count is frozen when it is read.

The FB registers are reset with the rest of the block. Their gate is low when reset is released, so
an FB edge near the release changes nothing.

A loop held 5 MHz off the target slides its FB edge by 0.32 of a period in every 256-cycle window,
so a locked loop that is pinned off by the band override is flagged within two windows.

## Tracking

Tracking runs while the loop is locked, is enabled, and no band override is set. strobe_w is high
for four cycles every 62 cycles (0.992 us), and the flags are sampled five cycles after its rising
edge. After three equal flags in a row the band steps by one code: down (less capacitance) for v_hi
and up for v_lo. No flags are counted for 20 us (1250 cycles) after a step. A step past either end of
the bank sets the sticky "tracking limit" status instead.

A bank step of 20 to 29 MHz moves the detector phase by 0.41 to 0.59 rad in the model (ramp bench),
well inside the 3 ns that the lock windows tolerate.

## Quadrature loop

The quadrature loop runs while the PLL is locked and the loop is enabled. When it first starts, and
after every recalibration, it sets qcode to 16 and toggles qload once before any decision counts. Both interpolator units take their code only on a qload toggle, and the I unit's
code inputs are tied to 16, so this first toggle is what loads code 16 into the I unit. Until then
either unit may hold any code from power-up.

The sign-sign loop then works as follows:

- A run of four equal signs moves qcode by one (down when Q lags). The code changes one cycle before
  qload toggles, so the units capture a settled word. Four decisions after each toggle are ignored
  while the detector settles.
- When a move reverses the previous one, the loop holds the upper code of the pair, which makes the
  result repeatable.
- When no run completes at one code for three runs' worth of counted decisions (the hold, 12
  decisions at a run length of four), the loop also settles and holds that code. The comparator's
  decision kicks the detector, and a null inside that kick reads alternating signs, so no run ever
  completes there. The final pair is then the held code and the code the loop came from, both
  visited. A loop that holds its first code without a move has only that code. A hold of zero
  turns this rule off.
- At the upper code the comparator says "lags" whether the null sits just below the code or several
  codes below it, so a null that drifts down can't be seen from there. Every 256 decisions the loop
  therefore tries the code below. It returns if the sign reverses, and otherwise keeps stepping
  down. A null that drifts up shows directly as a run of "leads" and moves the code up.
- An override of qcode through the registers goes through the same qload toggle and pauses the loop.

strobe_q toggles on every clk_sys edge, so the comparator is strobed every 32 ns rather than the
12 ns that the quad bench uses. 12 ns is not a whole number of clk_sys or fb_clk periods, and a strobe
made by a clk_sys register lets the loop sample each decision exactly once, three cycles after its
strobe edge. The rate only sets how fast the loop can move. The detector settles to 1 mV within 24 to
28 ns of a code step (quaddet notes), and the null drifts with temperature over hundreds of
microseconds. The quad bench keeps its 12 ns strobe to keep its transient short.

Both codes of the final pair must hold quadrature within 2 degrees, which the quad bench judges.

## Registers

| Address | Name | Bits |
|---|---|---|
| 0x00 | CONTROL | 0 run (reset 1), 1 recalibrate (write 1, reads 0), 2 tracking enable (1), 3 quadrature loop enable (1) |
| 0x04 | STATUS | 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 calibrated, 3 band search failed, 4 no feedback clock, 5 quadrature settled, 6 tracking limit (sticky, write 1 to clear), 7 lock time-out, 11:8 sequencer state |
| 0x08 | BAND | 4:0 band driven (read only), 12:8 override code (16), 16 override enable (0) |
| 0x0c | QCODE | 4:0 qcode driven (read only), 12:8 override code (16), 16 override enable (0) |
| 0x10 | SEARCH_CONFIG | 3:0 search tolerance in counts (2), 25:16 last window count (read only) |
| 0x14 | TRACK_CONFIG | 7:0 strobe period in cycles (62), 11:8 run length (3), 31:16 hold-off in cycles (1250) |
| 0x18 | QUAD_CONFIG | 3:0 run length (4), 7:4 hold in runs (3), 15:8 settle decisions (4), 31:16 trial interval in decisions (256) |

Lock time-out is set when 63 lock-declaration windows pass without lock. The logic keeps trying, and
the bring-up code decides. Writing run low holds the analog part powered down. Sequencer states are
0 off, 1 bias, 2 coarse bits, 3 fine bits, 4 steps, 5 locking, 6 locked, 7 search failed,
8 no feedback clock, 9 tie count.

## Real-number models

The models under `rtl/models/` are for simulation only:

- `loop_model.sv` holds the PFD (150 ps reset delay), the pump currents up and down with a compliance
  of 0.35 to 1.35 V, the filter's R, C1 and C2 solved exactly between events, and an oscillator that
  integrates its phase every time step (250 ps in the logic bench, 1 ns in the ramp bench) from a
  table of every band against VCTRL. FB toggles every 16 oscillator cycles, placed within the step,
  one step late. The bench can offset every band, delay the bank code and stop FB.
- `window_model.sv` compares VCTRL with VLO and VHI on each strobe_w edge.
- `quad_model.sv` holds the captured codes of both units (any value from power-up), captures on each
  qload toggle, and gives the comparator's sign of (Q code less I code) times the step plus a skew
  that the bench drifts, with a small uniform noise. A kick, zero unless a case sets it, moves each
  reading against the previous decision.

The logic bench takes its parameters from `rtl/models/pll_params.svh`, which
`rtl/models/make_params.py` writes from the bench tables in `rtl/models/figures/` (`make model-params`).
Each corner (tt, ss_hot, ff_cold) has three tables, at -40, 27 and 125 C, and the model interpolates
between them. The bench runs each corner at its own temperature.

| File | Contents | Run |
|---|---|---|
| `osc_<corner>_<temperature>.json` | every band at 0.35 V, VMID and 1.35 V, the sweep of the band nearest 4.0 GHz, VLO, VMID, VHI | osc bench, schematic, one file per corner and temperature |
| `pump_<corner>.json` | pump currents up and down, filter R, C1 and C2 at the three temperatures | ramp bench block runs (`loop.pump_and_filter`), schematic |
| `interpolator.json` | mean rising step of the interpolator | pi bench figures recorded in doc/notes/phaseinterp.md, not rerun |

Between its three points a band follows the swept band's shape, scaled on each side of VMID so that
it holds its own three points. `make model-figures` reruns the osc bench at the three temperatures
and the ramp bench at each corner, copies their tables into `rtl/models/figures/` with the run that
made them (`make_params.py --collect`), and regenerates the include, in about 25 CPU minutes. The
ramp bench still writes its own include from its own runs.

## Benches

The `logic` bench (`benches/logic/logic_bench.py`, Icarus) runs `benches/logic/logic_tb.sv` and the
reset test `benches/logic/reset_tb.sv`. It prints `failures` (row logic_bench) and `unknown_outputs`
(row logic_reset). The cases are:

| Case | Check |
|---|---|
| every band 600 MHz fast, and 600 MHz slow | search failed status, pump off, preset high |
| FB absent from reset | no feedback clock status within 30 us |
| FB stopping 3.0 us and 6.5 us after reset, in a 64-cycle and a 256-cycle window | no feedback clock status within 30 us of the stop |
| band search from eight FB phases at each of tt, ss_hot and ff_cold | the band nearest 4.0 GHz at VMID, or one no more than a 256-cycle count (15.6 MHz) further |
| lock from reset at tt | lock declared |
| band override steps at 16 phases of REF, alternately up and down | no loss of lock |
| both units starting at wrong codes (I 3, Q 28) | first qload toggle at code 16, I at 16, Q on the upper code of the null's pair |
| null 0.04 step above code 17, and above code 16, with each decision kicking the next reading by 0.1 step against itself | settled after one move (16 17), and without a move (16), on that code and still there 20 us later, after two trials of the code below |
| quadrature null drifting 0.1 code/us down for 20 us, then up for 40 us, and again at 0.2 code/us | Q code within 1.5 codes of the null at every microsecond |
| oscillator drifting 80 MHz slow over 80 us | band stepped down, VCTRL back in the window, no loss of lock |
| band override to a band whose top is 5 MHz short of the target | loss of lock within two windows after the one running |

The reset test holds fb_clk low and the comparator outputs unknown, and counts every output bit that
is X or Z at any falling clk_sys edge from inside reset to 48 us after it.

The `ramp` bench (`benches/ramp/ramp.py`) runs at each corner's process and supply. It finds the band
nearest 4.0 GHz at VMID, measures that band at VLO, VMID and VHI and the next band at VMID, and the
pump and filter, at -40, 27 and 125 C, on the schematics with cgm_bias. The models interpolate between
the three temperatures. The logic runs from reset at -40 C, then the temperature ramps to 125 C in
1 ms and back while the quadrature null moves three codes with it. At both ends the band is stepped
one code each way through the override. It prints lol_flags, cycle_slips (an FB edge more than half a
period from where the previous one stood against REF), band_step_phase_rad (largest detector phase
change within 3 us of any band step) and lock_time_us.

## Results

The logic bench ran on the include of `rtl/models/figures/` (osc bench and ramp bench block runs on
the schematics with the repaired oscillator), and the ramp bench on its own block runs of the same
schematics with the divider extracted. The ramp bench figures are from the last CI run.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Logic bench failures | 0 of 39 | | | logic bench |
| Searches on the nearest band | 8 of 8 | 8 of 8 | 0 of 8, all one band further (band 11 at -12.1 MHz for band 10 at +8.2 MHz) | logic bench, corner's own temperature |
| Search time from reset | 8.6 to 17.5 us | 8.6 to 13.0 us | 8.6 to 15.3 us | logic bench |
| Unknown outputs after reset | 0 | | | reset test, Icarus |
| Lock from reset | 17.9 us | | | logic bench |
| Loss of lock with 5 MHz pinned | 1.10 us after the override | | | logic bench |
| Worst Q code distance from a drifting null, 0.1 and 0.2 code/us | 1.00 and 1.20 codes | | | logic bench |
| Settle on a held code, after a move and at code 16 | 20.75 and 20.49 us from reset, on 17 and 16 | | | logic bench |
| Band after an 80 MHz slow drift | 11 to 10, VCTRL 1.015 V | | | logic bench |
| Lock from reset | 15.6 us | 11.0 us | 16.1 us | ramp bench |
| Loss-of-lock flags over the ramp | 0 | 0 | 0 | ramp bench |
| Cycle slips over the ramp | 0 | 0 | 0 | ramp bench |
| Largest phase change after a band step | 0.45 rad | 0.54 rad | 0.39 rad | ramp bench |
| VCTRL over the ramp | 0.697 to 0.949 V | 0.679 to 0.890 V | 0.616 to 0.948 V | ramp bench |
| Band nearest 4.0 GHz at VMID | 12 | 11 | 11 | ramp bench, schematic, 8 ns points |
| Band at VMID, -40 / 27 / 125 C | 3995.5 / 4001.0 / 4017.2 MHz | 4000.0 / 4001.3 / 4013.5 MHz | 4004.6 / 4016.8 / 4041.1 MHz | ramp bench, schematic, 8 ns points |
| Pump up current, -40 / 27 / 125 C | 160.1 / 159.0 / 153.5 uA | 132.2 / 131.9 / 127.9 uA | 198.6 / 196.5 / 188.6 uA | ramp bench, schematic |
| Filter R, -40 / 27 / 125 C | 9.73 / 10.00 / 10.60 kohm | 10.98 / 11.30 / 11.98 kohm | 8.36 / 8.60 / 9.12 kohm | ramp bench, schematic |

The oscillator moves by 13 to 36 MHz at VMID over the temperature range (at most 1.8 band steps, at
ff_cold), less than the 3.4 to 4.9 band steps that the window holds. VCTRL therefore stayed inside the
window, tracking took no step during the ramp, and every band step counted above is one of the four
forced through the override.

The lock case of the logic bench starts at one FB phase at tt. The same bench cut down to that case
and run from 16 FB phases at each corner (a design run, not committed) locked in 11.7 to 17.9 us at
tt, 11.1 to 15.5 us at ss_hot and 11.1 to 17.8 us at ff_cold. The logic bench takes 34 CPU
seconds (`signoff sim`, at a load average near 6). The ramp bench takes 98 s at tt, 95 s at ss_hot and 96 s at ff_cold (user and system time of
`signoff sim`), of which about 30 s are the Icarus run.

On the first-cut oscillator the logic bench put 24 of 24 searches on the nearest band and locked in
11.1 us, and the ramp bench locked in 11.0 to 11.6 us with band steps of 0.46 to 0.65 rad.

## Problems met

- **Ties in the band search.** The first step search kept the previous code when the last two
  errors were equal and opposite. At the ss_hot parameters one FB phase counted 257 on the band
  1.9 MHz fast and 255 on the band 20.1 MHz slow, and the search kept the wrong one. Both codes are
  now counted once more and the sums over 512 cycles decide.
- **Window opened on the old band.** Registering the band output delayed the bank by one cycle, and
  a window could open in the same cycle as a code change, so its first cycle counted the old band.
  That moved 10 of the 24 searches of the logic bench off the nearest band. Windows now wait five
  cycles after any band change.
- **Lock time at ff_cold.** The worst search path (a rejected bit 0, one step, then a tie) took
  20.0 us to lock in the ramp run at ff_cold. Taking the first step error from the last kept fine
  window removed one 256-cycle window from most searches, and lock then came at 11.0 to 11.6 us on
  the first-cut oscillator.
- **Lag behind a falling null.** With a 64-decision trial interval and a bench drift of 0.2 code/us
  one run left the Q code 1.80 codes from the null, against the check's 1.5. The lag is one code
  plus the drift over one trial period (about 2.6 us with the trial and its return), 1.52 codes at
  that rate, plus runs that comparator noise lengthens near the null. The design was not changed.
  The 0.2 code/us case stays in the bench, where it reads 1.20 codes in the final run, so it passes
  with little margin and depends on the noise draw. A case at 0.1 code/us reads 1.00 code. The ramp
  moves the null about 0.003 code/us.

- **No settle on a held code.** In the quad bench at ff_cold and -40 C the loop moved from 16 to 17
  and then read alternating signs at 17 for twelve strobes, until the bench gave up. The
  comparator's decision moves the detector by about 1.7 mV, and the null lay inside that band, so
  no run of equal signs completed. The loop held the right code but never flagged settled, so
  its trials of the code below (design review R12) never began and the status never reported the
  quadrature loop settled. The loop now
  also settles on a code held for the hold without a run (Quadrature loop).

## Open points

- The repaired oscillator's steps (20 to 29 MHz) are larger than one count of a 256-cycle window
  (15.6 MHz), so two neighbouring bands can count the same. At ff_cold and -40 C band 10 runs 8.2 MHz
  fast and band 11 12.1 MHz slow, every search counted both within one count of the target, and on
  equal sums the tie keeps the code counted last, band 11. The check allows one count, so it passes,
  but the nearer band was found in none of the eight searches. We did not change the tie rule.
- The slowest search path (a coarse bit kept on a band 17 MHz slow, both fine bits rejected, one step,
  then a tie) takes 17.5 us to calibration at tt in two of the eight searches. With the four lock
  windows (about 2.3 us) lock would then come close to the 20 us of lock from reset. None of the 48
  lock runs above took this path. The ramp run at ss_hot kept a fine bit, took one step and a tie,
  and locked in 17.8 us.
- The osc bench reads each point from 1.3 to 2.5 ns after a kick, and the ramp bench's block runs from
  4 to 8 ns after a start from a small imbalance, while the tail's gate settles over about 100 ns. At tt,
  27 C, band 13 and VMID, both decks run for 150 ns settle at 3969.3 MHz, against 3959.2 MHz on the osc
  bench and 3986.9 MHz on the ramp bench (design decks copied from the two benches' runs, 150 ns,
  read over the last 10 ns). The two benches' models therefore sit about one band apart at tt. Steps
  and slopes are differences of runs of equal length, where most of this shift cancels.
- The ramp bench measures one band over the tracking window only and extends it by tangents, and it
  places the other bands by the measured step. That is enough while VCTRL stays in the window, which
  it did at every corner.
- The window strobe is 62 cycles, 8 ns short of 1 us, because 1 us is 62.5 cycles.
