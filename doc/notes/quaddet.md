# quaddet

The detector takes the XOR and the XNOR of the 2 GHz CMOS clocks CLKI and CLKQ and averages each with a two-pole RC ladder. AVGP is the average of the XOR and AVGN the average of the XNOR, so AVGP-AVGN is zero when Q lags I by a quarter period and rises as Q lags further.

The circuit has three parts:

- Phase splitters. Each clock gets a complement from an inverter (p 10 / n 5) and a true copy through an always-on pass gate (n 2 / p 4). The pass gate delays the true copy by about as much as the inverter delays the complement, so the four signals switch in matched pairs.
- Gates. Both gates are static complementary XORs with two-high stacks (n 2 um, p 5 um). The XOR has the I pair next to its output and the Q pair at the rails, and the XNOR is its mirror image with the Q pair next to the output. Each gate rises on its fast (output-side) input and falls on its slow (rail-side) input, so both gates distort their pulses the same way. Every clock signal drives one top and one bottom device in each gate, so CLKI and CLKQ see the same load.
- Averages. Each gate drives its ladder directly: R1 5 k (res_high_po 1 x 14.2 um), C1 0.75 pF (MIM 19.2 x 19.2 um), R2 17 k (1 x 51.1 um), C2 0.2 pF (MIM 9.9 x 9.9 um). R1 is about four times the stack resistance, so the gate swings close to the rails. The ripple at 4 GHz sets the product of the two poles and C2 is kept at 0.2 pF to absorb comparator kickback. C1 was 0.5 pF in the first cut, which left 1.14 mV of ripple at ff_cold with the low passives.

Wire estimates of 5 fF on each gate output and 3 fF on each splitter output are placed in the cell. Each of CLKI and CLKQ presents about 29 fF (charge over one rising edge at tt, divided by VDD).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | inout | supply |
| VSS | inout | ground |
| CLKI | in | 2 GHz CMOS I clock (detector tap) |
| CLKQ | in | 2 GHz CMOS Q clock (detector tap) |
| AVGP | out | average of I XOR Q |
| AVGN | out | average of I XNOR Q |

## Results

The design bench drives each clock from a 40 ps ramp through 100 ohm and two kit inverters (the last one p 16 / n 8 um) with a 20 fF wire estimate, and loads AVGP and AVGN with 15 fF each for the comparator input. Q lags I by a quarter period for 45 ns, then by one code step more (1.25 ps at the source) for 35 ns, then by 5 ps less than a quarter period. The skew used below is the mean of the rising and falling skews at the cell pins, less a quarter period. Levels are averaged over 4 ns ending 2 ns before the end of each segment, and ripple is the peak-to-peak of AVGP-AVGN over the last 1 ns of that window.

| Figure | tt | ss_hot | ff_cold | ss, -40 C, 1.71 V | ff, 125 C, 1.89 V |
|---|---|---|---|---|---|
| Slope near 90 degrees (mV/ps) | 19.5 | 24.3 | 18.8 | 20.5 | 19.1 |
| Offset at 90 degrees (mV) | +1.5 | -1.0 | +0.3 | +1.8 | -0.6 |
| Common mode at 90 degrees (V) | 0.90 | 1.00 | 0.91 | 0.75 | 1.02 |
| Ripple at 90 degrees (mV pp) | 0.44 | 0.45 | 0.81 | 0.39 | 0.56 |
| Settling to 1 mV after one code step (ns) | 26.4 | 29.1 | 23.2 | 28.4 | 23.9 |
| Power (mW) | 0.88 | 0.75 | 1.02 | 0.68 | 1.10 |

Run for every column: benches/cells/quaddet_tb.sp on the quaddet schematic, with its corner include replaced by a header of the kit's sections at that corner's process, temperature and supply, with the passives moved as signoff moves them (high with ss, low with ff). The slope is the secant between the +1.25 ps and -5 ps points, and the offset is the 90 degree level less slope times the small residual skew of the bench drivers (below 0.3 ps). The first cut (p 4 um gates, C1 0.5 pF) gave a common mode of 0.78, 0.82, 0.80, 0.61 and 0.91 V in the same five columns, and 1.14 mV of ripple at ff_cold.

Notes on the figures:

- The slope is 35 % above the 14.4 mV/ps of ideal gates at tt, and 75 % above the 13.7 mV/ps of ideal gates at 1.71 V at ss_hot. Each gate output takes a sizable part of the 125 ps pulse to switch, and its delay depends on how recently the other input switched, which adds to the skew. A larger slope helps against comparator offset, but the model must take the slope from this bench at each corner.
- The one-code step is about 24 mV, and settling to within 1 mV takes more than two strobe periods of 12 ns, so the sign-sign loop must not act on the first strobes after a code change.
- Ripple rises away from 90 degrees because a 2 GHz component appears. Near the null it stays under 1 mV.
- The settling figure depends on where the ladder starts. With the mid nodes left to the operating point instead of the deck's .ic, the offset read at 43 ns was 16 mV off, so the slow mode of the ladder needs about 50 ns to forget a large start.
- The common mode still moves by 0.27 V between ss at -40 C and ff at 125 C, because the pull-up and pull-down strengths of the two-high stacks do not track. It stays inside the comparator's 0.45 to 1.1 V range.

### Interpolator edges

In the quad bench the detector is driven by the interpolator outputs, and its offset there is much larger than in the design deck (doc/notes/quad.md). The second deck, `benches/cells/quaddet_pi_tb.sp`, reproduces those inputs. Each clock passes through the last stages of phaseinterp as drawn (restorer p 8 / n 4, driver p 11 / n 5.5 and p 20 / n 10, 5 fF of wire) and carries the lane spine of the quad bench (200 fF and a kit clkbuf_8 with 20 fF behind it) beside the detector. The sources have 60 ps edges behind 100 ohm and are low for 51.5 % of the period, which gives about 46 % duty cycle at the taps at tt. The steps, windows and figures are those of the design deck. In both decks each Q edge is now paired with the I edge before it, because with slow edges and unequal duty the last falling edges of I and Q before a given time can lie a period apart. The rerun design deck gives the same figures as the table above.

The table gives both decks at the nine points. Edges are the 20 to 80 % rise and fall times of CLKI at the taps, and the offset is given in mV and, in parentheses, in ps at the measured slope. CPU is user and system seconds of one ngspice run (interpolator deck / design deck), with other simulations running beside it.

| Point | Edges (ps) | Duty (%) | Offset, interpolator deck (mV) | Slope (mV/ps) | Common mode (V) | Offset, design deck (mV) | Slope (mV/ps) | Common mode (V) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 103 / 58 | 44.9 | +22.4 (+0.82) | 27.3 | 0.86 | +3.6 (+0.19) | 19.5 | 0.84 | 0.76 | 38 / 16 |
| tt, 27 C | 101 / 65 | 46.7 | +28.8 (+1.05) | 27.5 | 0.94 | +1.5 (+0.08) | 19.5 | 0.90 | 0.81 | 35 / 15 |
| tt, 125 C | 100 / 74 | 48.9 | +11.1 (+0.43) | 26.0 | 1.06 | -0.1 (-0.01) | 20.0 | 1.00 | 0.87 | 33 / 12 |
| ss_hot, -40 C | 129 / 68 | 40.5 | -107.0 (-3.29) | 32.5 | 0.82 | +1.8 (+0.09) | 20.5 | 0.75 | 0.57 | 31 / 16 |
| ss_hot, 27 C | 122 / 75 | 43.6 | -96.3 (-3.15) | 30.6 | 0.96 | -1.9 (-0.09) | 21.7 | 0.84 | 0.61 | 41 / 19 |
| ss_hot, 125 C | 116 / 85 | 47.7 | -79.9 (-3.40) | 23.5 | 1.12 | -1.0 (-0.04) | 24.3 | 1.00 | 0.67 | 41 / 20 |
| ff_cold, -40 C | 86 / 47 | 46.2 | -1.2 (-0.06) | 20.7 | 0.93 | +0.3 (+0.02) | 18.8 | 0.91 | 0.97 | 48 / 23 |
| ff_cold, 27 C | 87 / 57 | 47.7 | +3.3 (+0.16) | 20.8 | 0.98 | -0.1 (-0.01) | 18.9 | 0.95 | 1.02 | 49 / 19 |
| ff_cold, 125 C | 91 / 70 | 48.7 | +7.9 (+0.36) | 21.9 | 1.04 | -0.6 (-0.03) | 19.1 | 1.02 | 1.12 | 47 / 20 |

Run for every row: both decks on the quaddet schematic (build/spice/quaddet.spice at this commit), plain ngspice with one thread and the ss model flags, with the corner include replaced by a header of the kit's sections at that corner's process, supply and passives (high with ss, low with ff) and at the row's temperature. Power is from the interpolator deck. The design deck's drivers give 50.8 to 53.7 % duty cycle at the taps (highest at ss_hot, -40 C), read from the same runs.

The interpolator deck reproduces the quad bench at the points where both ran. At tt, 27 C it reads +28.8 mV against +29.4 mV in the quad bench on the first interpolator, and at ss_hot, 125 C it reads -79.9 mV with a common mode of 1.12 V against -75.3 mV and 1.21 V. At ss_hot, 27 C and -40 C it has the sign and about half the size of the quad bench figures (-170 and about -230 mV). Those quad bench figures are from its earlier runs. On the repaired interpolator with the final quad bench, tt, -40 and 27 C read -3.9 and -8.2 mV at the null, so the deck's +22 to +29 mV at tt does not match them, while ss_hot, 27 and 125 C read -194 and -75 mV (quad bench, schematic, run outside CI). The deck drives the restorer from a 60 ps source, and its edges at tt are 101 and 65 ps against 114 and 72 ps in the quad bench. The offset is worst at ss_hot, where the edges are slowest and the duty cycle lowest. At -40 and 27 C the slope there is 40 to 60 % above the design deck's. Moving the duty cycle at the taps from 43.6 to 51.4 or 56.2 % at ss_hot, 27 C leaves this offset near -95 mV, so it comes from the slow, unequal edges and not from the duty cycle (Duty cycle or edges, below).

## Problems met

- Weak first gates. With n 1 / p 2 stacks driving a 1.5 k ladder, the gate outputs never reached the rails in a 125 ps pulse and AVGP settled near 0.7 V. We made the first resistor several times the stack resistance.
- Complement from a single inverter. The complement lagged CLKI by 40 to 50 ps, which cut some XNOR pulses to under 60 ps. The true copy now passes through a pass gate of about the same delay.
- Stack position. With I next to the output in both gates, the XOR rose on the fast input and the XNOR on the slow input, and AVGP-AVGN sat several hundred millivolts off at 90 degrees. The XNOR now has Q next to its output, which makes it the mirror image of the XOR.
- Buffers between gate and ladder. Two inverters after each gate shortened the 125 ps pulses further and gave a slope three times the ideal one. The gates now drive the ladder directly.
- Splitter mismatch at ss_hot. With equal inverter and pass gate sizes (p 6 / n 3 and n 3 / p 6) the true copy led the complement by up to 19 ps at ss_hot, and the offset there was -33 mV (-1.2 ps). Cross-coupled inverters between the pair did not help. Resizing to inverter p 10 / n 5 and pass gate n 2 / p 4 brought it to -0.3 mV.
- Common mode at ss and -40 C (design review R26). With p 4 um gates the averages sat at 0.61 V at ss, -40 C, 1.71 V and 0.78 V at tt. The gate outputs reached only 1.1 to 1.3 V in a 125 ps pulse, because the pfet stacks are weak against the 5 k first resistor there. Wider pfets raise the common mode, but they also load the pass gate of the splitter, which delays the true copy, and the common mode then overshoots: p 8 um gave 1.13 to 1.29 V with 3 to 4 mV of offset, and p 12 um 1.52 V. Driving the gates from CLKI itself in place of the pass gate gave -4.6 mV of offset. p 5 um with the pass gate as it was brings the common mode to 0.75 to 1.02 V over the five columns with offsets within 1.8 mV. Other pass gate sizes (n 2.5 / p 4 and n 2.5 / p 5) held ss at -40 C but gave -4 to -10 mV at ss_hot.

## Attempts on the interpolator's edges

Before the second deck existed, the design deck with its last driver at p 20 / n 10, 220 fF on each clock and 46.4 % duty reproduced the offset at tt (+20.7 mV). Two restoring inverters on each input (p 6 / n 3, then p 16 / n 8) brought that deck to +1.7 mV at tt, but gave +52 mV at ss_hot and a common mode of 0.63 V at ss, -40 C, so they were not kept.

Each attempt below was a netlist variant of the cell run in both decks (design deck "fast", interpolator deck "slow"), at the points given, with the headers described above. None of them replaced the schematic. Offsets are in mV with ps at the measured slope in parentheses.

| # | Change | Figures | Cause found | Kept |
|---|---|---|---|---|
| 1 | Splitter of four inverters per clock (p 4 / n 2, last stage p 8 / n 4), the complement one stage after the first, the true copy two. Gates and ladders as now | tt: fast -32 mV, slow -42 mV; ss_hot, 27 C: slow -114 mV. 2.1 mW | The true copy lags the complement by 45 ps, so the XOR pulses are a quarter period plus and minus 45 ps while the XNOR pulses stay a quarter period. The gate outputs do not reach the rails within a pulse, so the averages are not linear in pulse width | no |
| 2 | As 1, with two inverters (p 3 / n 1.5, p 12 / n 6) between each gate and its ladder | tt, fast: -387 mV, slope 59 mV/ps | The buffers slice gate pulses that never settle, which makes the average far more nonlinear | no |
| 3 | Restoring inverters (p 4 / n 2, p 16 / n 8) in front of the present splitter, buffers as in 2 | tt, fast: +138 mV, slope 103 mV/ps | As 2 | no |
| 4 | Restoring inverters as in 3, gates driving the ladders as now | tt: fast -1.5 mV, slow +3.1 mV; ss_hot, 27 C: fast +8.4 mV, slow +44 mV. 2.2 mW | True copy and complement are within 4 to 9 ps, yet the offset follows the duty cycle (53.6 % at the taps in the design deck at ss_hot, 46 % in the interpolator deck). With a duty cycle other than 50 % the two XNOR pulses differ in width, and an unsettled gate output weighs a short pulse less than a long one | no |
| 5 | Doubled gates (p 10 / n 4) with restoring inverters and a stronger splitter | ss_hot, 27 C: fast +86 mV, slow +39 mV. 3.2 mW | The larger gates load the splitter, whose edges then dominate | no |
| 6 | Current steering in place of the gates: two cells of six nfets (W 4), one with I on the upper quad and Q on the lower pair and one the other way round, sharing two 5 k loads to VDD that carry C1 and the existing second pole. Each cell has a resistor tail (res_high_po 1 x 12.5 um). The splitter is that of attempt 1 | tt: fast -1.1 mV (-0.11 ps), slow +1.6 mV (+0.15 ps); ss_hot, 27 C: fast -11.5 mV (-1.24 ps), slow +1.1 mV (+0.12 ps). Slope 9.3 to 10.3 mV/ps, common mode 1.16 to 1.17 V, 1.6 to 1.9 mW | The cell current moves between the loads as a whole, so the average is linear in pulse width and the skew between true copy and complement cancels between the cells to first order. The remaining offset follows the duty cycle. The common mode is too high | no |
| 7 | As 6 with the splitter of the present design (inverter and pass gate after restoring inverters) and a 1 x 9 um tail | tt: fast -1.4 mV, slow -4.4 mV; ss_hot, 27 C: fast -3.3 mV, slow -16.9 mV | Matching true copy and complement does not help | no |
| 8 | As 6 with nfet current sources (W 16 / L 1) as tails, mirrored from a diode fed by a resistor | tt: fast -21 mV, slow -15 mV; ss_hot, 27 C: fast -94 mV, slow -35 mV | While both switches of a pair are off (up to 59 ps on each rising edge), the tail source leaves saturation and recovers slowly | no |
| 9 | As 6 with W 2 switches, a cross-coupled NAND pair per clock that makes the true copy and the complement overlap on both edges, tail 1 x 6 um | tt: fast -0.2 mV (-0.02 ps), slow -2.4 mV (-0.25 ps); ss_hot, 27 C: fast -0.9 mV (-0.09 ps), slow -10.2 mV (-1.00 ps). Slope 10 mV/ps, 1.9 to 2.3 mW | The overlap does not remove the dependence on the duty cycle | no |
| 10 | As 9 with resistors (1 x 30 um) from each common source to VSS, so that the idle side keeps a current | Within 0.26 ps at tt, -40 C and ss_hot, 27 C in both decks, and at tt, 27 C, ss_hot, -40 C and ff_cold, 125 C in the slow deck (the other runs were not made). Slope 3.5 to 4.3 mV/ps, common mode 0.59 to 0.64 V, 2.1 to 3.0 mW | The idle common source carries its resistor current to the opposite load, which cancels much of the signal. A slope of 4 mV/ps turns the comparator's 7.5 mV (3 sigma) into about 1.9 ps | no |
| 11 | Static gates fed by the NAND pair of attempt 9 | ss_hot, 27 C: fast -3.5 mV, slow -319 mV, common mode 0.14 to 0.24 V | While true copy and complement overlap, both gates pull low | no |
| 12 | Attempt 6 with a 1 x 8 um tail, run at the nine points (table below) | Within 0.23 ps at every tt and ff_cold point in both decks. ss_hot: up to +1.50 ps slow (-40 C, 43 % duty) and -0.45 ps fast. Slope 7.9 to 13.5 mV/ps, common mode 0.93 to 1.01 V, ripple up to 1.5 mV at ff_cold, 1.7 to 2.5 mW | The dependence on the duty cycle remains at ss_hot | no |
| 13 | Steering cells driven from one side only: each clock (two inverters, p 2 / n 1 and p 6 / n 3) against a reference at 0.8 VDD on the upper quad and 0.68 VDD on the lower pair, from a resistor divider with MIM decoupling, and nfet current-source tails (W 48 / L 1) from a resistor-fed diode. No complement is needed | ss_hot, 27 C: fast -119 mV (-19.6 ps), slow -59 mV (-7.9 ps). 0.94 to 0.97 mW | The reference-side switch of the upper quad is not off while its clock is high (0.33 V above the reference at 1.71 V), so part of the current goes to the wrong load in that state only, and the offset grows with the duty cycle's distance from 50 %. We estimate that a lower reference on the upper quad leaves too little headroom for the lower pair and the tail at ss_hot, -40 C, and did not run one | no |
| 14 | Attempt 12 with weak cross-coupled inverters (p 4 / n 2) between true copy and complement, or with a weaker complement driver (p 3 / n 1.5) so that the two cross together | ss_hot, -40 C: cross-coupled, fast -64 mV (-6.94 ps), slow +1.8 mV (+0.14 ps), 2.4 mW; weaker driver, fast -14.0 mV (-1.26 ps), slow +0.6 mV (+0.05 ps), 1.6 mW | Aligning the pair moves the duty cycle at which the offset is zero, but the offset still changes by 0.1 ps or more per percent of duty cycle, and the two decks differ by about 12 % in duty cycle there (55.0 and 43.3 %) | no |
| 15 | Duty correction by feedback: each clock AC-coupled (MIM, 150 fF) into an inverter whose input is biased through 40 k from a five-transistor amplifier (lvt pair W 1 / L 1, resistor tail). The amplifier compares RC averages (20 k, 50 fF) of the two gate inputs of that clock | ss_hot, 27 C: slow -869 mV at the first reading | When the clocks start, the coupling capacitor's charge must change by about 100 fC, and the amplifier's 4 uA tail moves the bias node by about 24 mV/ns. The bias needed 35 ns, and meanwhile the gates saw duty cycles near 0 and 100 %, which drove the averages up to 1.6 V apart | no |
| 16 | Duty correction with a DC-coupled front inverter whose pull-up is starved by a series pfet, the amplifier of 15 driving the starving gate (with 50 to 200 fF on it) | ss_hot, 27 C: control at its limit (p 8 in series with p 8 against n 3), or ringing, or settled only after 20 to 30 ns. With the averages balanced, slow -52.7 mV and the gate inputs at 43.5 % duty at VDD/2 | At the operating point the clocks are static, so the amplifier starts at a rail and slews. The averages of the gate inputs differ from their duty cycles at VDD/2 by several percent, because the inputs of the gates have slow, unequal edges | no |
| 17 | As 16 with a restoring inverter (p 8 / n 4) after the starved stage and small inverters (p 1 / n 0.5) in front of the averages, so that the loop senses full-swing copies | ss_hot, 27 C: slow -20.5 mV (-0.63 ps), -40 C: -24.0 mV (-0.70 ps); fast -145.6 mV with the control at its limit, and -83.0 mV with a wider pull-up, which made the loop oscillate in the slow deck. 1.6 to 1.9 mW | The first 10 ns after the start push the ladders up to 1 V apart, and the ladders' slow mode has not recovered at the first reading (43 ns) | no |
| 18 | AC-coupled front inverter biased through 14 k from its own output, the amplifier trimming its starved pull-up, a restoring inverter after it | ss_hot, 27 C: -100 mV in both decks | The bias at the operating point and the one needed with the clocks running lie more than 0.6 V apart on the control, beyond its range | no |
| 19 | Duty correction by filtering: each clock through one or two RC poles near 2 GHz (2 k with 40 fF, 4 k with 20 fF), AC-coupled (100 fF) and sliced by an inverter (p 6 / n 3) biased from a shorted replica inverter (p 1 / n 0.5), then a restoring inverter | ss_hot, 27 C: gate inputs at 71.6 % (slow) and 57.2 % (fast) duty, offsets -456 and -110 mV | With 0.3 to 0.4 V of swing at 2 GHz the slicer switches far from its DC threshold | no |
| 20 | Restorer biased from the average of its own output: each clock through a MIM capacitor into node x, x biased through R_B from node m, m the average of the first inverter's output through R_F with C_M to VSS, then a second inverter into the present splitter. With 150 fF, 20 k, 20 k, 100 fF and inverters p 6 / n 3, p 12 / n 6 (20a), then 60 fF, 10 k, 10 k, 50 fF (20b), then 40 fF and p 4 / n 2, p 10 / n 5 (20c, table below) | ss_hot, 27 C, 20a: slow -24.9 mV, fast -33.9 mV, with x settling over 20 ns. 20b at ss_hot, -40, 27, 125 C: slow -0.15, +0.46, 0.00 ps, fast -0.84, -0.40, +0.14 ps, 1.77 to 1.99 mW | The passive loop has no amplifier to slew, so x settles within about 6 ns in 20b. It biases the first inverter's input at the average of that inverter's output, which moves the gate inputs at ss_hot, 27 C from 40 % to 46 % duty (slow deck) with the edges of a strong inverter. The start still kicks the ladders by about 90 mV, and part of the fast deck's offset at ss_hot, -40 C is that kick (below) | no, see below |
| 21 | Attempt 20 with a smaller restorer (p 3 / n 1.5, p 6 / n 3), with one stage (p 8 / n 4, or p 16 / n 8 with 100 fF) ahead of the splitter, with a smaller second stage and splitter (p 8 / n 4, splitter p 6 / n 3 and n 1.2 / p 2.4), with R_F 40 k and C_M 13 fF, alone or with p 3 / n 1.5 and p 8 / n 4, or with everything after the front end at half width (gates p 2.5 / n 1, R1 10 k, C1 0.375 pF) | ss_hot, 27 C: smaller restorer, slow -93.7 mV; one stage p 8 / n 4, slow -90.8 mV; one stage p 16 / n 8, slow -0.40 ps and fast +1.17 ps; smaller splitter, slow -0.22 ps and fast +0.12 ps at 1.42 mW, but -1.98 and -1.08 ps at 125 C; R_F 40 k, slow -0.43 ps and fast -0.61 ps at 1.73 mW, and -1.69 and -0.90 ps at 1.58 mW with the smaller inverters; half width, slow -2.25 ps and fast -1.18 ps at 1.03 mW | The offset returns whenever the gate inputs or the gate outputs are slow again. The power of attempt 20 is the charging of the splitter and gate inputs inside the cell, which the interpolator's driver did before. At tt, 27 C (fast deck) the two front ends draw 1.24 mW, the splitter inverters 0.36 mW and the gates and ladders 0.50 mW, read from separate supplies | no |

Attempt 12 at the nine points (offset in mV, ps in parentheses):

| Point | Edges (ps) | Duty (%) | Slow deck offset | Slope | Fast deck offset | Slope | Common mode (V) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 90 / 52 | 46.4 | +1.8 (+0.18) | 9.7 | +2.0 (+0.21) | 9.6 | 0.96 | 2.04 | 47 / 25 |
| tt, 27 C | 87 / 57 | 48.0 | +1.9 (+0.21) | 8.7 | +1.8 (+0.20) | 8.7 | 0.96 | 2.06 | 48 / 23 |
| tt, 125 C | 85 / 65 | 49.9 | +1.8 (+0.23) | 7.9 | +1.7 (+0.22) | 7.9 | 0.96 | 2.11 | 39 / 17 |
| ss_hot, -40 C | 114 / 61 | 43.3 | +20.2 (+1.50) | 13.5 | -3.8 (-0.31) | 12.0 | 1.01 | 1.71 | 34 / 19 |
| ss_hot, 27 C | 107 / 66 | 45.9 | +5.3 (+0.45) | 11.9 | -5.2 (-0.45) | 11.5 | 1.00 | 1.73 | 43 / 23 |
| ss_hot, 125 C | 99 / 74 | 49.1 | +1.3 (+0.13) | 10.1 | -3.2 (-0.33) | 9.9 | 0.98 | 1.77 | 35 / 20 |
| ff_cold, -40 C | 75 / 42 | 47.2 | -0.2 (-0.03) | 8.8 | +1.6 (+0.18) | 8.8 | 0.93 | 2.45 | 34 / 19 |
| ff_cold, 27 C | 75 / 50 | 48.6 | +0.5 (+0.06) | 8.5 | +1.6 (+0.19) | 8.5 | 0.95 | 2.46 | 40 / 26 |
| ff_cold, 125 C | 77 / 60 | 49.5 | +0.9 (+0.11) | 8.0 | +1.6 (+0.20) | 8.0 | 0.96 | 2.53 | 53 / 26 |

We kept the present schematic, because no variant was better at every point. The steering cells bring the offset with the interpolator's edges from 3.3 ps to 1.5 ps or less at ss_hot, but they are worse than the present cell in the design deck, draw about twice the power, and halve the slope, which the comparator's offset budget assumes near 14 mV/ps. What they show is that the offset of a linear detector is set by the duty cycle of its inputs once the edges are slow. Attempts 12 and 14 change by 0.1 to 0.6 ps per percent of duty cycle, and holding 0.2 degree (0.28 ps) from 43 to 55 % duty cycle needs about 0.05 ps per percent. The detector must settle every input and gate transition well within the shortest interval between edges (about 90 ps at 43 % duty), or the duty cycle must be corrected ahead of it.

### Duty cycle or edges

Attempts 15 to 21 followed the reading above. Two sets of runs of the slow deck at ss_hot, 27 C then showed that, for the present cell, the duty cycle is not the cause. With the source duty moved so that the taps carry 34.5, 37.0, 43.6, 51.4 and 56.2 % (edges about 122 / 75 ps in each run), the present cell reads -190.5, -147.9, -96.3, -89.2 and -101.0 mV. Between 44 and 56 % the offset stays near -95 mV, so it comes from the slow and unequal edges themselves. With two restoring inverters (p 6 / n 3, p 12 / n 6) ahead of the present splitter and nothing else changed, the same deck reads +65.1, +0.3 and -7.4 mV (+2.85, +0.01, -0.34 ps) at 45.7, 50.6 and 54.9 % at the taps, which is 42.4, 47.4 and 51.9 % at the gate inputs (1.81 mW). Once the edges are restored the offset does follow the duty cycle, and it stays within 0.34 ps from 47 to 52 % at the gate inputs. A fix therefore needs both strong edges at the gates and a duty cycle held near 50 % behind them.

### Attempt 20c at the nine points

Front end per clock: MIM 4.4 x 4.4 um (about 40 fF) from the pin to x, R_B 10 k (1 x 28.4 um) from x to m, R_F 10 k from the first inverter's output to m, MIM 5 x 5 um (about 50 fF) from m to VSS, first inverter p 4 / n 2, second inverter p 10 / n 5, then the present splitter, gates and ladders. Offsets in mV with ps in parentheses, gate duty is the duty cycle of the true gate input at VDD/2, ripple is at 90 degrees and power is from the slow deck.

| Point | Slow deck offset | Slope | Gate duty (%) | Fast deck offset | Slope | Gate duty (%) | Common mode, slow / fast (V) | Ripple, slow / fast (mV pp) | Settling, slow (ns) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | +2.2 (+0.11) | 19.6 | 45.8 | -3.4 (-0.18) | 19.2 | 49.1 | 0.84 / 0.84 | 0.58 / 0.45 | 26.6 | 1.99 | 42 / 20 |
| tt, 27 C | +4.9 (+0.25) | 19.9 | 47.2 | -2.3 (-0.12) | 19.3 | 49.6 | 0.90 / 0.90 | 0.53 / 0.41 | 26.9 | 2.06 | 36 / 22 |
| tt, 125 C | +8.6 (+0.40) | 21.6 | 48.5 | +1.4 (+0.07) | 20.6 | 49.7 | 1.01 / 1.00 | 0.50 / 0.42 | 27.6 | 2.17 | 36 / 18 |
| ss_hot, -40 C | +10.5 (+0.39) | 26.7 | 43.4 | -18.4 (-0.83) | 22.3 | 46.3 | 0.81 / 0.76 | 1.31 / 0.76 | 29.5 | 1.62 | 44 / 18 |
| ss_hot, 27 C | +15.3 (+0.57) | 27.0 | 45.0 | -2.9 (-0.12) | 25.5 | 47.6 | 0.90 / 0.86 | 1.33 / 0.69 | 29.5 | 1.70 | 45 / 21 |
| ss_hot, 125 C | -12.0 (-0.50) | 24.1 | 47.0 | -1.7 (-0.07) | 25.0 | 48.5 | 1.04 / 1.03 | 0.86 / 0.46 | 29.2 | 1.80 | 40 / 17 |
| ff_cold, -40 C | +2.6 (+0.14) | 18.9 | 46.8 | +0.1 (+0.01) | 18.9 | 49.7 | 0.91 / 0.91 | 0.86 / 0.74 | 23.5 | 2.34 | 38 / 20 |
| ff_cold, 27 C | +3.4 (+0.18) | 18.7 | 47.8 | +0.5 (+0.03) | 18.7 | 49.6 | 0.96 / 0.96 | 0.77 / 0.64 | 23.8 | 2.43 | 37 / 19 |
| ff_cold, 125 C | +2.0 (+0.11) | 18.9 | 49.4 | -1.2 (-0.06) | 18.7 | 50.6 | 1.03 / 1.02 | 0.61 / 0.54 | 24.3 | 2.59 | 36 / 19 |

Run for every row: both decks with the cell replaced by a netlist variant of build/spice/quaddet.spice, plain ngspice with one thread and the ss model flags, with the corner include replaced by a header of the kit's sections at the row's process, temperature, supply and passives (high with ss, low with ff). The same headers give the present cell's -96.3 mV at ss_hot, 27 C in the slow deck, as in the table of the present cell. CPU is user and system seconds of one run (slow / fast), with other helpers' simulations running beside it. The taps' edges in the slow deck are 6 to 14 ps faster than with the present cell (107 / 67 ps at ss_hot, 27 C), because the pins now see the coupling capacitor in series with the first inverter.

Against the present cell, 20c brings the slow deck from between -3.40 and +1.05 ps to between -0.50 and +0.57 ps, but it does not hold 0.2 degree (0.28 ps) at every point either. The fast deck is as good as today's at tt and ff_cold and worse at ss_hot, -40 C (-0.83 against +0.09 ps). Part of that is the start: with the first segment of the fast deck lengthened to 95 ns, 20c reads -0.36 ps and the present cell +0.30 ps at that point. The power is 1.6 to 2.6 mW against 0.57 to 1.12 mW, and the ripple at ss_hot in the slow deck 1.3 mV against 0.8 mV. The front end adds two inverters, two resistors and two capacitors to each clock path, and their mismatch adds to the detector's asymmetry. Ten mismatch samples of the slow deck at tt, 27 C (the kit's tt_mm section, ngspice seeds 11 to 20, every device of the deck drawn) give 20c a mean of -0.21 ps and a standard deviation of 1.39 ps (-2.06 to +2.74 ps), against +0.81 ps and 0.55 ps (-0.14 to +1.87 ps) for the present cell, whose nominal reading there is +1.05 ps. The instance order differs between the two netlists, so the bench drivers draw differently in the two sets. The front end's own mismatch raises the spread about two and a half times, and one sigma of either is above the 0.28 ps share.

We kept the present schematic, because attempt 20c is not better at every point of both decks and draws two to three times the power of the present cell. It is the first variant that brings the interpolator deck near the budget at ss_hot with the present slope, gates and ladders.

### Attempt 20c as the schematic, in the quad bench

Attempt 20c was drawn into xschem/quaddet.sch (commit 08546e4) and taken out again in the next commit. Each clock passes through a restorer ahead of its splitter. The pin drives a MIM capacitor (4.4 x 4.4 um) into node x_i, x_i is biased through R_B (res_high_po 1 x 28.4 um) from m_i, and m_i averages the first inverter's output y_i through R_F (1 x 28.4 um) with a MIM capacitor (5 x 5 um) to VSS. The first inverter is p 4 / n 2, and a second inverter (p 10 / n 5) drives the present splitter from node r_i. Wire estimates of 3 fF are placed on y_i and r_i. Ports, splitter, gates and ladders are as before.

The schematic's netlist gives the figures of the 20c table in both decks (same headers, plain ngspice, one thread). At ss_hot, 27 C the slow deck reads +15.3 mV (+0.57 ps) at 27.0 mV/ps and 1.70 mW, and the fast deck -2.9 mV (-0.12 ps) at 25.5 mV/ps and 1.77 mW. At tt, 27 C the fast deck reads -2.3 mV (-0.12 ps) and 2.11 mW, against 0.88 mW for the cell without the front end.

The quad bench then ran on that commit with `signoff sim signoff/easyquad.toml quad --corner ss_hot --samples 0 -j 3`, `--corner tt -j 4` (three points and ten samples) and `--corner ff_cold --samples 0 -j 3`, schematics with the divider extracted. The present cell's figures are those of the sweep in doc/notes/quad.md (commit e4e1663). Errors are in degrees, and CPU is the bench's own `cpu_s` of each point, which at tt, 27 C includes the skew case.

| Point | Codes loaded, 20c | error_deg, present / 20c | detector_error_deg, present / 20c | Untrimmed (signed), present / 20c | Settled code, present / 20c | Asymmetry (mV), slope (mV/ps), 20c | Common mode (V), 20c | CPU (s), present / 20c |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -40 C | 16 17 | 0.76 / 0.74 | 0.21 / 0.02 | -0.14 / -0.15 | 17 / 17 | -0.39, 19.65 | 0.84 | 373 / 418 |
| tt, 27 C | 16 17 | 0.59 / 0.58 | 0.17 / 0.08 | -0.34 / -0.34 | 17 / 17 | +1.92, 19.29 | 0.91 | 537 / 652 |
| tt, 125 C | 16 17 | 0.89 / 0.75 | 0.13 / 0.35 | -0.77 / -0.75 | 18 / 17 | +9.49, 20.22 | 1.02 | 337 / 240 |
| tt, sample 1 | 16 17 18 | 0.57 / 0.50 | 0.12 / 0.36 | -1.19 / -1.26 | 18 / 18 | -9.90, 20.24 | 0.91 | 312 / 393 |
| tt, sample 2 | 16 15 14 15 | 0.72 / 1.32 | 0.23 / 0.40 | +1.34 / +1.39 | 14 / 15 | -10.09, 18.87 | 0.90 | 429 / 412 |
| tt, sample 3 | 16 15 14 13 12 13 | 1.55 / 2.26 | 1.08 / 1.30 | +0.51 / +0.66 | 14 / 13 | +33.41, 18.75 | 0.90 | 438 / 508 |
| tt, sample 4 | 16 17 18 | 0.78 / 0.75 | 0.06 / 0.04 | -1.65 / -1.61 | 18 / 18 | -1.01, 20.67 | 0.91 | 422 / 414 |
| tt, sample 5 | 16 17 | 0.71 / 1.14 | 0.46 / 0.46 | -1.09 / -1.14 | 18 / 17 | +12.83, 20.46 | 0.92 | 395 / 262 |
| tt, sample 6 | 16 17 18 19 | 0.91 / 1.04 | 0.10 / 0.25 | -1.87 / -1.74 | 19 / 19 | -6.11, 18.70 | 0.90 | 452 / 426 |
| tt, sample 7 | 16 17 18 | 1.05 / 0.67 | 0.57 / 0.03 | -1.76 / -1.57 | 19 / 18 | +0.48, 19.48 | 0.91 | 520 / 341 |
| tt, sample 8 | 16 17 | 1.05 / 0.75 | 0.07 / 0.68 | -0.71 / -0.75 | 18 / 17 | +16.50, 17.78 | 0.90 | 424 / 402 |
| tt, sample 9 | 16 17 18 | 1.19 / 1.56 | 0.72 / 0.76 | -2.39 / -2.42 | 20 / 18 | +20.44, 19.56 | 0.90 | 526 / 327 |
| tt, sample 10 | 16 15 14 13 14 | 1.04 / 0.79 | 0.28 / 0.77 | +1.88 / +1.83 | 13 / 14 | -19.65, 18.72 | 0.90 | 436 / 402 |
| ss_hot, -40 C | 16 15 14 13 14 | 5.80 / 2.71 | 4.82 / 0.88 | -0.24 / -0.44 | 20 / 14 | +40.99, 34.07 | 0.79 | 484 / 444 |
| ss_hot, 27 C | 16 15 14 15 | 2.81 / 1.24 | 2.31 / 0.72 | -0.29 / -0.46 | 18 / 15 | +27.98, 28.17 | 0.90 | 382 / 441 |
| ss_hot, 125 C | 16 17 | 2.18 / 0.72 | 1.66 / 0.15 | -0.66 / -0.72 | 18 / 17 | -5.33, 27.76 | 1.06 | 335 / 261 |
| ff_cold, -40 C | 16 17 | no value / 0.45 | no value / 0.17 | no value / -0.45 | gave up at 17 / 17 | +3.47, 16.79 | 0.91 | 526 / 319 |
| ff_cold, 27 C | 16 17 | 0.34 / 0.31 | 0.07 / 0.06 | -0.34 / -0.31 | 17 / 17 | +0.94, 14.83 | 0.97 | 290 / 282 |
| ff_cold, 125 C | 16 17 | 1.03 / 0.65 | 0.91 / 0.14 | -0.72 / -0.65 | 16 / 17 | +2.19, 13.45 | 1.04 | 277 / 313 |

signoff judged the rows as follows. quad_trimmed is met at eight of the nine points (0.31 to 1.24 degree) and missed at ss_hot, -40 C (2.71 degree). The present cell meets it at five. quad_trimmed_mismatch is missed (0.50 to 2.26 degree over the ten samples, worst at sample 3). quad_detector_asymmetry is met at tt -40 and 27 C, ss_hot 125 C and the three ff_cold points (0.02 to 0.17 degree) and missed at tt 125 C (0.35 degree) and ss_hot -40 and 27 C (0.88 and 0.72 degree). quad_skew_trimmed is met (0.92 degree).

What the runs show:

- At ss_hot the detector's difference at the null is -5 to +41 mV against -81 to -334 mV, and the loop now walks down by up to three codes at -40 and 27 C instead of up by two to four. quad_trimmed is met at 27 and 125 C (1.24 and 0.72 degree) and missed at -40 C (2.71 degree), where the detector reads +41.0 mV at 34.1 mV/ps (+1.2 ps). The pair there spans 1.58 degree, so even a detector without offset leaves about 0.8 degree at ss_hot.
- The signs at ss_hot, 27 and -40 C follow the interpolator deck (+0.57 and +0.39 ps there, +1.0 and +1.2 ps here).
- At tt the spread over the ten samples grows. detector_error_deg reads 0.03 to 1.30 degree against 0.06 to 1.08, and sample 3 walks four codes down to 12 and settles on 13 with 2.26 degree (the detector at +33.4 mV, +1.8 ps), against 14 and 1.55 degree before. quad_trimmed_mismatch is therefore missed. The other nine samples read 0.50 to 1.56 degree. The front end changes the instance order of the cell, so a sample of the same number does not draw the same values in the two sweeps.
- At ff_cold every point settles after one move, including -40 C, where the present cell held code 17 in alternating decisions until the bench gave up. The detector reads +0.9 to +3.5 mV at the null there.
- The detector's common mode stays within 0.79 to 1.06 V at every point, against up to 1.20 V at ss_hot, 125 C before.
- The skew case at tt, 27 C placed 2.76 fF on CLK_Q for +0.349 ps (null at code 16.372), loaded 16 15 14 15 and gave skew_error_deg 0.92 (15: +0.06, 14: -0.92).

CPU of the three runs (user and system of the whole `signoff sim`): ss_hot 1150 s (19.2 minutes, 7.5 minutes of wall time), tt 5208 s (86.8 minutes, 24.8 minutes of wall time), ff_cold 918 s (15.3 minutes, 5.4 minutes of wall time), with other helpers' simulations beside them at a load average of 5 to 7.

We did not keep the front end. It meets quad_trimmed at three more points than the present cell, but sample 3 fails quad_trimmed_mismatch, which the present cell meets. Its power at tt, 27 C is 2.11 mW in the design deck against 0.88 mW. Added to the 44.8 mW of the loop bench's power row, about 1.2 mW more would leave that row (60 mW at tt) met. This is arithmetic, not a run of the loop bench.

We take the larger spread to come from the front end's own devices. The bias loop holds m_i at the average of y_i, but it corrects only part of a threshold offset of the first inverter, and the second inverter's offset moves the duty cycle at the gates without correction. With both inverters of the front end at twice the width (p 8 / n 4, then p 20 / n 10), ten samples of the slow deck at tt, 27 C (tt_mm section, seeds 11 to 20) read a mean of +0.31 ps and a standard deviation of 0.91 ps (-1.77 to +1.26 ps) at 2.53 mW, against 1.39 ps for 20c. The instance order of that netlist is the schematic's, not that of the 20c variant, so the two sets do not share their draws. One sigma is still above the 0.28 ps share, and this variant has not been run in the quad bench.

### Rising edges only

A detector on the rising edges alone (a latch set by I and reset by Q) carries one pulse of width phi per period, against the two of an XOR, so its average moves by VDD/T per unit of skew, 3.6 mV/ps at 1.8 V. Compared with a third of the complementary average (a ratio of matched resistors), which keeps the common mode near VDD/2, AVGP-AVGN moves 4.8 mV/ps. That is a third of the slope that the comparator's budget assumes, so we did not simulate it. This is arithmetic, not a run.

## Open problems

- Offset with the interpolator's edges (own row quad_detector_asymmetry). The present cell reads -80 to -107 mV (-3.2 to -3.4 ps) at ss_hot and +11 to +29 mV at tt in the interpolator deck (table above), and its common mode reaches 1.12 V at ss_hot, 125 C. On the repaired interpolator the quad bench read -194 and -75 mV at the null at ss_hot, 27 and 125 C, and -274 mV at code 16 at ss_hot, -40 C, where its search did not settle (quad bench, schematic, run outside CI; doc/notes/quad.md). No variant above holds 0.2 degree at every point with both edge sets. The offset of the present cell comes from the slow, unequal edges at its pins. The nearest variant, attempt 20c (restoring front end biased from its own output), reads within 0.57 ps in the interpolator deck and 0.83 ps in the design deck at the nine points, at about twice the power. As the schematic in the quad bench it met quad_trimmed at ss_hot 27 and 125 C and read 2.71 degree at -40 C, but failed quad_trimmed_mismatch at one of ten samples (2.26 degree), so it was not kept (Attempt 20c as the schematic, in the quad bench).
- The quad bench divides the asymmetry by an ideal detector's slope, not by the measured one. A detector with a lower slope than 14.4 mV/ps then reads better in degrees than it is.
- Slope and power. Any replacement must keep a slope near 14 mV/ps for the comparator's budget, which the steering cells do not reach with the loads to VDD, and the cell's power near 1 mW.
- Power of a restoring front end. Restoring the edges inside the cell moves the charging of the splitter and gate inputs from the interpolator's driver into the detector, which costs 0.9 to 1.5 mW at the present gate sizes. Narrower gates and a higher-impedance ladder brought attempt 21 to 1.03 mW but gave back the offset (-2.25 ps), so a front end within about 1 mW needs the gates and ladder redesigned together.
- Start of a front end. Any front end that is not at its final state when the clocks start pushes the two ladders apart, and their slow mode then takes tens of ns to recover. A feedback front end with an amplifier starts from a rail and slews (attempts 15 to 18). The passive loop of attempt 20 settles in about 6 ns but still kicks the ladders by about 90 mV.
- Duty cycle of the interpolator outputs. The architecture aims for 49 to 51 % at every corner, and the taps in the interpolator deck, which reproduces the quad bench, carry 40.5 to 48.9 %.
- Mismatch of the detector. Over ten mismatch samples at tt, 27 C in the interpolator deck the offset of the present cell has a standard deviation of 0.55 ps and that of attempt 20c 1.39 ps, both above the 0.28 ps (0.2 degree) share of ripple and asymmetry and the 0.21 ps (0.15 degree) of path mismatch in the quadrature budget. A front end ahead of the gates makes it larger. Twice the inverter width in the front end brought the slow deck's spread to 0.91 ps at 2.53 mW.
