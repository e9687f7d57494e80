# quaddet

The detector takes the XOR and the XNOR of the 2 GHz CMOS clocks CLKI and CLKQ and averages each with a two-pole RC ladder. AVGP is the average of the XOR and AVGN the average of the XNOR, so AVGP-AVGN is zero when Q lags I by a quarter period and rises as Q lags further.

The circuit has three parts:

- Phase splitters. Each clock gets a complement from an inverter (p 10 / n 5) and a true copy through an always-on pass gate (n 2 / p 4). The pass gate delays the true copy by about as much as the inverter delays the complement, so the four signals switch in matched pairs.
- Gates. Both gates are static complementary XORs with two-high stacks (n 2 um, p 4 um). The XOR has the I pair next to its output and the Q pair at the rails, and the XNOR is its mirror image with the Q pair next to the output. Each gate rises on its fast (output-side) input and falls on its slow (rail-side) input, so both gates distort their pulses the same way. Every clock signal drives one top and one bottom device in each gate, so CLKI and CLKQ see the same load.
- Averages. Each gate drives its ladder directly: R1 5 k (res_high_po 1 x 14.2 um), C1 0.5 pF (MIM 15.7 x 15.7 um), R2 17 k (1 x 51.1 um), C2 0.2 pF (MIM 9.9 x 9.9 um). R1 is about four times the stack resistance, so the gate swings close to the rails. The ripple at 4 GHz sets the product of the two poles and C2 is kept at 0.2 pF to absorb comparator kickback. The ladder values are the fastest-settling choice for a ripple under 0.75 mV from a numerical model of the loaded ladder.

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

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Slope near 90 degrees (mV/ps) | 19.6 | 24.1 | 18.3 |
| Offset at 90 degrees (mV) | +1.6 | -0.3 | +0.3 |
| Offset at 90 degrees (ps) | +0.08 | -0.01 | +0.02 |
| Ripple at 90 degrees (mV pp) | 0.60 | 0.43 | 0.67 |
| Ripple 5 ps from 90 degrees (mV pp) | 0.90 | 1.13 | 0.87 |
| Settling to 1 mV after one code step (ns) | 25.2 | 27.5 | 23.9 |
| Power (mW) | 0.79 | 0.68 | 0.92 |

Run for every column: benches/cells/quaddet_tb.sp on the quaddet schematic, as committed for tt and with the corner header replaced by build/corner/ss_hot.spice or build/corner/ff_cold.spice for the other two. The slope is the secant between the +1.1 ps and -5 ps points, and the offset is the 90 degree level less slope times the small residual skew of the bench drivers (below 0.2 ps).

Notes on the figures:

- The slope is 35 % above the 14.4 mV/ps of ideal gates at tt, and 75 % above the 13.7 mV/ps of ideal gates at 1.71 V at ss_hot. Each gate output takes a sizable part of the 125 ps pulse to switch, and its delay depends on how recently the other input switched, which adds to the skew. A larger slope helps against comparator offset, but the model must take the slope from this bench at each corner.
- The one-code step is about 24 mV, and settling to within 1 mV takes about two strobe periods of 12 ns, so the sign-sign loop should not act on the first strobe after a code change.
- Ripple rises away from 90 degrees because a 2 GHz component appears. Near the null it stays under 1 mV.
- The comparator kicks about 45 fC of common-mode charge into each of AVGP and AVGN per strobe (see clkcomp). On 0.2 pF that is a common-mode dip of over 200 mV, which recovers through R2 and moves the comparator's input common mode during its own decision. Its differential part is below 0.1 fC in the nominal comparator, but any mismatch of the kick appears as offset. The quad bench must confirm that this does not move the decision, and a larger C2 (slower settling) is the first remedy.

## Problems met

- Weak first gates. With n 1 / p 2 stacks driving a 1.5 k ladder, the gate outputs never reached the rails in a 125 ps pulse and AVGP settled near 0.7 V. We made the first resistor several times the stack resistance.
- Complement from a single inverter. The complement lagged CLKI by 40 to 50 ps, which cut some XNOR pulses to under 60 ps. The true copy now passes through a pass gate of about the same delay.
- Stack position. With I next to the output in both gates, the XOR rose on the fast input and the XNOR on the slow input, and AVGP-AVGN sat several hundred millivolts off at 90 degrees. The XNOR now has Q next to its output, which makes it the mirror image of the XOR.
- Buffers between gate and ladder. Two inverters after each gate shortened the 125 ps pulses further and gave a slope three times the ideal one. The gates now drive the ladder directly.
- Splitter mismatch at ss_hot. With equal inverter and pass gate sizes (p 6 / n 3 and n 3 / p 6) the true copy led the complement by up to 19 ps at ss_hot, and the offset there was -33 mV (-1.2 ps). Cross-coupled inverters between the pair did not help. Resizing to inverter p 10 / n 5 and pass gate n 2 / p 4 brought it to -0.3 mV.
