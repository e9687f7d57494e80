# lcvco and coil_pi

## Design

The oscillator is an NMOS cross-coupled pair fed from a pfet tail at the coil's centre tap. The coil (coil_pi) connects OUTP, OUTN and CT outside the cell. Frequency is set by a 5-bit switched MIM bank and a pair of pfet_01v8 varactors whose wells are driven by VCTRL.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| VCTRL | in | varactor wells, frequency rises with VCTRL |
| B4 B3 B2 B1 B0 | in | bank code, CMOS levels, a higher code adds capacitance |
| ITAIL_REF | in/out | cgm_bias sinks 100 uA (flat, k VDD / R) out of this node, held by the diode MREF |
| OUTP, OUTN | in/out | tank nodes, to the coil ends and the divider's coupling capacitors |
| CT | in/out | tail drain, to the coil's centre tap |

coil_pi has ports P N CT VSS. It is two 0.5 nH halves with 1.26 ohm each, so the coil is 1 nH from P to N with Q 10 at 4 GHz, and 50 fF from each end to VSS as an estimate of the winding's substrate capacitance. The halves are not coupled. Because the loss is a series resistance, Q falls with frequency, which makes the low end of the bank the hardest case for start-up.

What sets each size:

- MREF and MTAIL are pfets at L = 1 for flicker noise. MTAIL is 75 copies of MREF's unit. It carries 7.2 mA at the DC point at tt, 5.8 mA at ss_hot and 9.1 mA at ff_cold, a little under 75 times the reference because it has less Vsd than its diode. The tail copies the flat reference only, so the tank amplitude does not follow mobility over temperature (design review R4). The current is set by start-up at ss_hot, where the flat reference falls with the 1.71 V supply and the high resistor corner (design review R24). CREF (0.8 pF) filters the mirror gate.
- The pair is 112 fingers of 5/0.25 per side, in moderate inversion at about 3.6 mA per device. L = 0.25 keeps gds to about a third of its value at L = 0.15. A wider pair gains little gm and its capacitance comes out of the bank's range (160 fingers lowered the loop gain at ss_hot from 2.42 to 2.32 at the same current, because the band fell and Rp with it).
- RLIFT (res_high_po, 36/5, about 56 ohm) lifts the pair's sources by about 0.4 V. The lift is the flat current times a resistor of the reference's own type, so it follows VDD only. The tank sits near 1.2 V at the DC point and about 1.0 to 1.05 V averaged while oscillating. CLIFT (2 pF) shorts the ripple at twice the oscillation frequency.
- The varactors are ten 15/0.5 pfets per side, gate on the tank, well on VCTRL, source and drain on VSS. With source and drain at VSS the channel cannot invert, so the C-V curve falls monotonically from accumulation into depletion as VCTRL rises. The finger width sets Kvco near 200 MHz/V in the middle of its spread over the corners (see Kvco below).
- A bank unit is two 5.25 x 5.25 MIM capacitors, a 24/0.15 nfet switch (37 ohm) and two 51 kohm res_high_po that bias the plates from the inverted bit. Bit k is 2^k units, so the weights stay binary. The unit gives a band step of 20.2 MHz at ff_cold and 29.1 MHz at ss_hot near 4.0 GHz, inside the 20 to 30 MHz that the loop allows.
- There is no fixed trim capacitor any more. CWP and CWN (20 fF each) are wire estimates inside the cell.

## Testbench

The `osc` bench (`benches/osc/osc.py`, deck `benches/osc/osc.sp`) runs lcvco with coil_pi, the real cgm_bias, and the real divider load: cmldiv2 and its four cml2cmos converters, each converter loaded by a 10 fF estimate of its next stage, and the levels' wire estimates from tank to divider (read from the netlists of easyquad_analog and quadcore). VCTRL is held by a source through a 0 V ammeter, and the band bits come through 1 kohm each. The pump's control range is taken as 0.35 to 1.35 V at every supply, which is the range at 1.71 V and the narrowest one.

Each signoff run is one corner at one temperature and uses two ngspice sessions.

- The first session finds the start-up loop gain and the bank table. The loop gain gm Rp / 2 is taken in band 31 at VCTRL 0.35 V, the highest capacitance. gm is that of one pair device at the DC operating point. Rp comes from an AC run of the whole bench at the same point, where the differential admittance at its zero-phase frequency is 1/Rp − gm/2. Every band is then run at 0.35 V, VMID and 1.35 V.
- The second session sweeps the band nearest 4.0 GHz at VMID from VLO − 50 mV to VHI + 50 mV in steps of at most 50 mV, reads the well capacitance at VMID by AC, and steps the band by one code at VMID 3 ns into a 7 ns run. The kick is the charge drawn from VCTRL through the wells, net of the same run without the step, averaged over four periods at each end. The model takes it as a step of VCTRL on the filter's C1 + C2 (82.5 pF) plus the wells.

Each transient point is 2.5 ns long with trap and a 5 ps maximum step (50 steps per cycle at 4 GHz). A 20 mA, 40 ps current pulse across the tank sets it ringing near its final amplitude, and the frequency is taken from the rising zero crossings of OUTP − OUTN over whole periods from 1.3 ns on. The tail's gate settles over tens of nanoseconds after that start, so a point reads about 2 MHz below a 12 ns run (band 11 at 0.8 V, tt: 3879.7 MHz from 1.2 to 2.6 ns against 3881.4 MHz from 8 to 12 ns). Slopes and steps are differences of equal runs, where this shift cancels.

The bench prints f_min_ghz, f_max_ghz and overlap_min_mhz (rows bank_low, bank_high, bank_overlap), startup_gain (own row startup_gain), the band nearest 4.0 GHz and its step to both neighbours, the window in band steps, Kvco at VLO, VMID and VHI (central differences over ±50 mV) with the smallest and largest local slope over the window, the well capacitance, the kick, the smallest ratio of a band's tuning range to its step, and the amplitude range. It writes `osc_table.json` into its run folder with every band's frequency at 0.35 V, VMID and 1.35 V, the sweep, the levels and the well capacitance, for the logic's real-number oscillator model.

The design decks `benches/cells/lcvco_tb.sp` and `benches/cells/lcvco_sweep.sp` still run the cell with a 100 uA stand-in for cgm_bias, and were not rerun for this design.

## Results

All figures are from the osc bench on the schematics (`signoff sim signoff/easyquad.toml osc --corner C -j 2`), with the passives moved with the corner.

| Corner, temp (C) | f_min (GHz) | f_max (GHz) | Overlap min (MHz) | Start-up gain | Band at VMID | Step near 4 GHz (MHz) | Window (steps) | Kvco VLO / VMID / VHI (MHz/V) | Kvco over window (MHz/V) | Kick (fC, mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, −40 | 3.533 | 4.414 | 125.6 | 4.37 | 11 | 23.7 to 24.1 | 3.96 | 150 / 190 / 213 | 156 to 213 | 24.8, −0.30 |
| tt, 27 | 3.523 | 4.430 | 133.8 | 3.88 | 11 | 24.0 to 24.3 | 4.31 | 181 / 215 / 210 | 187 to 220 | 22.4, −0.27 |
| tt, 125 | 3.519 | 4.445 | 128.3 | 3.26 | 12 | 24.1 to 24.6 | 4.39 | 219 / 225 / 179 | 186 to 228 | 7.8, −0.09 |
| ss_hot, −40 | 3.448 | 4.469 | 130.8 | 3.63 | 10 | 28.3 to 28.9 | 3.43 | 148 / 210 / 241 | 157 to 242 | 9.0, −0.11 |
| ss_hot, 27 | 3.432 | 4.476 | 137.0 | 3.20 | 10 | 28.5 to 29.1 | 3.79 | 191 / 237 / 238 | 198 to 250 | 8.6, −0.10 |
| ss_hot, 125 | 3.418 | 4.474 | 131.4 | 2.65 | 11 | 28.6 to 29.0 | 3.91 | 241 / 253 / 193 | 201 to 255 | 0.9, −0.01 |
| ff_cold, −40 | 3.580 | 4.329 | 116.0 | 5.24 | 10 | 20.3 to 20.7 | 4.25 | 146 / 175 / 160 | 139 to 184 | 5.7, −0.07 |
| ff_cold, 27 | 3.578 | 4.352 | 126.9 | 4.67 | 11 | 20.3 to 20.6 | 4.64 | 168 / 192 / 162 | 142 to 194 | 20.2, −0.24 |
| ff_cold, 125 | 3.584 | 4.384 | 128.5 | 3.98 | 12 | 20.4 to 20.8 | 4.92 | 198 / 200 / 153 | 175 to 204 | 5.9, −0.07 |

The bank covers 3.90 to 4.10 GHz with overlapping bands at all nine points, and every band tunes over at least 6.6 steps within the control range. The start-up gain is at least 2.5 everywhere, with its minimum at ss_hot and 125 C. Every band rises monotonically over the sweep, and the bank falls monotonically with the code at VMID.

CPU time of the bench, user plus system of the whole `signoff sim` run at a corner divided by its three temperatures, is 1.77 minutes a point at tt, 1.65 at ss_hot and 1.86 at ff_cold (5.3, 5.0 and 5.6 minutes a corner), against a budget of 2 minutes a point.

## Kvco

Kvco over the tracking window spans 139 to 255 MHz/V over the nine points, against 170 to 250 MHz/V (200 MHz/V −15 % / +25 %). It stays inside at tt (27 and 125 C) and at ff_cold and 125 C only. At any one point the window holds a spread of 1.1 to 1.5 times, and between points the curve moves in two ways.

- The varactor's C-V transition moves down in VCTRL by about 2 mV/K, while the tank's common mode moves by only 21 mV between −40 and 125 C (design deck at tt). At −40 C the slope still rises at VHI, and at 125 C it has passed its peak before VHI. No window that stays inside the pump's range and the comparators' input range holds the slope at both ends.
- The slope falls as the amplitude rises, because a swing wider than the C-V transition averages it. The flat tail makes the amplitude follow VDD / R of the reference resistor. At 27 C the differential peak over the bank is 1.04 to 1.32 V at tt, 0.89 to 1.23 V at ss_hot and 1.19 to 1.44 V at ff_cold.

Even at VMID alone the slope spans 175 to 253 MHz/V over the nine points, a ratio of 1.45 against the 1.47 that the allowance spans. We searched the nine sweeps of the osc bench for the ratiometric window with the smallest spread of its 50 mV slopes. The best 0.25 V window lies at 0.425 to 0.565 VDD (0.77 to 1.02 V at 1.8 V) and holds 174 to 251 MHz/V. On the ladder's own taps, 15 and 20 of 36 units (0.75 to 1.00 V), it holds 174 to 253 MHz/V, which a 2 % narrower varactor would move to about 170 to 248 MHz/V, with no margin left and 1.5 to 2.5 band steps in the window. Wider windows spread more (0.36 V gives 164 to 255 MHz/V). We did not make that change, because it has no margin and needs a new cgm_bias ladder. The window stays at VLO 0.55 V and VHI 1.05 V (ratiometric to VDD), which holds 3.4 to 5.0 band steps.

## Failures met on the way

- **Tank common mode.** A threshold near 0.45 V would have put the tank near 0.6 V at 0.15 V overdrive. In this PDK the pair's threshold is 0.70 to 0.76 V, and a 0.15 V overdrive left too little gm for start-up. We run the pair at a small overdrive and the tank sits higher.
- **Varactor slope at the wrong voltage.** With the pair's sources on VSS the tank settled near 0.58 V while oscillating, which put the steepest varactor slope near VCTRL 0.45 V. We first AC-coupled the varactor gates and biased them at VDD/2 through resistors, but that bias node recovered from the start-up with a time constant of about 100 ns. RLIFT lifts the pair's sources instead.
- **Non-binary bank.** The open plates were first pulled up by pfets of 0.42/4, whose inverted channels made the low bits light (15 to 16 step 29 MHz against 21 MHz). Poly resistors from an inverted bit made the weights binary.
- **Start-up at ss_hot (design review R24).** The 4 mA tail of the first cut gave 3.5 mA at ss_hot, and gm Rp / 2 was 1.86 there on the loop bench (1.80 with the real bias in a design deck). In a design deck with the real bias at ss_hot, a 6 mA tail gave 2.42 and a 7 mA tail 2.69. On the osc bench the larger bank unit then lowered Rp in the bottom band, to 2.53. The tail is now 7.5 mA (2.65 at ss_hot and 125 C). RLIFT was widened with each step to hold the lift at 0.4 V.
- **Kvco at the larger amplitude.** The 7 mA tail raised the amplitude from about 0.85 V to 1.2 V, which took Kvco over the window at tt down to 139 to 162 MHz/V with the old 10.8 um varactor fingers and moved the top of the bank from 4.55 to 4.32 GHz. We widened the fingers to 15 um and removed the 0.13 pF trim capacitor.
- **Band step at ff_cold.** With 5 x 5 um unit plates the step near 4.0 GHz was 18.1 to 18.5 MHz at ff_cold. The unit is now 5.25 x 5.25 um.
- **AC-coupled varactor bias, tried and dropped.** To take the varactor bias off the pair's Vgs we tried the varactor gates on 1.8 pF coupling capacitors, biased at 0.55 VDD through 20 kohm from an internal divider. The slope peak still moved by about 0.3 V between −40 and 125 C at tt, because the shift comes from the varactor itself, so we kept the DC-coupled varactor.

## Open points

- Kvco over the window misses 170 to 250 MHz/V at the corners listed above (design review R14 and R4). A window that follows the varactor's temperature shift, or a varactor bias with the opposite temperature coefficient, would be needed to close it. The bandwidth rows of the model must judge the extremes that the osc bench prints.
- At the crossing of slow transistors with low passives (125 C, 1.71 V) the band step near 4.0 GHz is 19.6 to 19.8 MHz, just under 20 MHz, and Kvco misses at the slow, cold crossing and with high passives on fast transistors (doc/notes/crossings.md).
- The cell draws 7.3 mA at the DC point at tt (13.2 mW, design deck with the real bias), 3.2 mW over the 10 mW budget. The power row has room for it.
- The tail's gate settles over tens of nanoseconds after a change of the tank, which moves the frequency by about 2 MHz over the first 12 ns. The loop bench's warm start covers this (design review R28). The kick of a band step through the wells is below 0.3 mV at every point.
- An open bank plate rests at VDD and swings with the tank, so the gate-drain voltage of an open switch reaches an estimated 2.2 V at the largest swing.
- The varactor's accumulation layer is fed through the well, and the model has no well resistance, so the varactor's Q is optimistic here.
- The kit's MIM model has no bottom-plate capacitance, so the bank and CLIFT are ideal here. Layout will add plate and wiring capacitance.
