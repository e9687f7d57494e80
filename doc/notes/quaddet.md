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

In the quad bench the detector is driven by the interpolator outputs, and its offset there is much larger than in this deck (see below and doc/notes/quad.md).

## Problems met

- Weak first gates. With n 1 / p 2 stacks driving a 1.5 k ladder, the gate outputs never reached the rails in a 125 ps pulse and AVGP settled near 0.7 V. We made the first resistor several times the stack resistance.
- Complement from a single inverter. The complement lagged CLKI by 40 to 50 ps, which cut some XNOR pulses to under 60 ps. The true copy now passes through a pass gate of about the same delay.
- Stack position. With I next to the output in both gates, the XOR rose on the fast input and the XNOR on the slow input, and AVGP-AVGN sat several hundred millivolts off at 90 degrees. The XNOR now has Q next to its output, which makes it the mirror image of the XOR.
- Buffers between gate and ladder. Two inverters after each gate shortened the 125 ps pulses further and gave a slope three times the ideal one. The gates now drive the ladder directly.
- Splitter mismatch at ss_hot. With equal inverter and pass gate sizes (p 6 / n 3 and n 3 / p 6) the true copy led the complement by up to 19 ps at ss_hot, and the offset there was -33 mV (-1.2 ps). Cross-coupled inverters between the pair did not help. Resizing to inverter p 10 / n 5 and pass gate n 2 / p 4 brought it to -0.3 mV.
- Common mode at ss and -40 C (design review R26). With p 4 um gates the averages sat at 0.61 V at ss, -40 C, 1.71 V and 0.78 V at tt. The gate outputs reached only 1.1 to 1.3 V in a 125 ps pulse, because the pfet stacks are weak against the 5 k first resistor there. Wider pfets raise the common mode, but they also load the pass gate of the splitter, which delays the true copy, and the common mode then overshoots: p 8 um gave 1.13 to 1.29 V with 3 to 4 mV of offset, and p 12 um 1.52 V. Driving the gates from CLKI itself in place of the pass gate gave -4.6 mV of offset. p 5 um with the pass gate as it was brings the common mode to 0.75 to 1.02 V over the five columns with offsets within 1.8 mV. Other pass gate sizes (n 2.5 / p 4 and n 2.5 / p 5) held ss at -40 C but gave -4 to -10 mV at ss_hot.

## Open problems

- Offset with the interpolator's edges. In the quad bench at tt the detector reads +29.4 mV (about 0.9 ps) at the null, against +1.5 mV in the design deck, and 0.0 mV at ff_cold, -40 C (quad bench, schematic, doc/notes/quad.md). The interpolator's outputs reach the detector with 20 to 80 % edges of 114 ps rising and 72 ps falling behind the spine load, and 46.4 % duty cycle, while the design deck's edges are about 40 ps. The design deck with its last driver at p 20 / n 10, 220 fF on each clock and 46.4 % duty reproduces the offset at tt (+20.7 mV). The splitter's inverter and pass gate then cross at different points of the slow edge, so the true copy and the complement no longer switch together. Two restoring inverters on each input (p 6 / n 3, then p 16 / n 8) brought the slow-edge deck to +1.7 mV at tt, but gave +52 mV at ss_hot and a common mode of 0.63 V at ss, -40 C, so they were not kept. The own row quad_detector_asymmetry stays open.
- On the repaired interpolator (pi7) the offset is -2.3 mV at tt, 27 C, but -75 mV at ss_hot, 125 C, -170 mV at ss_hot, 27 C and about -230 mV at ss_hot, -40 C, and the common mode reaches 1.2 V at ss_hot, 125 C, above the comparator's range (quad bench, schematic). The detector must be made insensitive to the edge rate and duty cycle of its inputs at every corner before the quadrature rows can close. Restoring the edges at the cell's inputs and checking the splitter with slow, unequal edges in the design deck are the next steps.
