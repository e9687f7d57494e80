# clkcomp

The comparator is a StrongARM latch on a native NMOS input pair, followed by an SR latch that holds the decision between strobes. CLK is buffered by two inverters inside the cell (strobe). While CLK is low the StrongARM outputs outp and outn are reset to VDD. When CLK rises the tail device turns on, the input pair discharges its drains, and the cross-coupled pair resolves: outn falls when INP is above INN. Two small inverters isolate the StrongARM outputs from a NOR SR latch, whose inputs are both low during reset, so OUT holds the last decision. OUT is high when INP was above INN at the last rising edge of CLK.

The same cell serves as the quadrature comparator (inputs from the quaddet averages) and as the two window comparators (VBUF against VHI and VLO), so it must decide 1 mV at any input common mode from 0.45 to 1.1 V, at every corner and at both ends of the temperature range.

## Input range

The input pair is nfet_05v0_nvt, the kit's native device. Its threshold is 0.2 to 0.3 V, so it keeps some gate-source voltage at 0.45 V even at ss and -40 C, where nfet_01v8 and nfet_01v8_lvt are deep in weak inversion. Its threshold is still positive, which matters at the top of the range: the pair's common source (tail) sits one gate-source voltage below the input, and the latch nfets need their sources (left, right) well below VDD to turn on. A native device with a threshold near zero (nfet_03v3_nvt) would leave the tail above 1.1 V at a 1.1 V input and starve the latch at 1.71 V.

The tail M0 is long (W 1 / L 1), so it limits the pair current to some tens of microamps instead of acting as a switch. The pair then runs in moderate inversion at every input level, where its gm/Id is high enough that the latch devices' mismatch stays small against the pair's.

## Kickback

The pair's channel charge and its drain swing pull charge through its gates when the tail turns on, and give it back at reset. This is almost entirely common mode. MKP and MKN are nfet channel capacitors (W 8 / L 1) with their gates on INP and INN and their sources and drains on the strobe. When the strobe rises their channels empty, which returns charge of the opposite sign to the inputs. Their channel only forms while the input is above their threshold, so their charge grows with the input level much as the pair's kickback does.

## Sizes

- Input pair M1, M2: nfet_05v0_nvt W 12 / L 2 (24 um2). The native device's threshold mismatch is 6 mV um in the kit, so 24 um2 gives about 1.7 mV for the pair.
- Tail M0: W 1 / L 1, limits the pair current.
- Cross-coupled nfets M3, M4 and pfets M5, M6: W 3 / L 0.5, long enough that their mismatch does not dominate.
- Reset pfets M7, M8: W 1 / L 0.15. The pair drains have no reset switch, so the latch nfets start near threshold when the strobe rises.
- Kickback cancellers MKP, MKN: nfet W 8 / L 1 (see above).
- Strobe buffer: p 1 / n 0.5, then p 4 / n 2, which drives the tail, the reset pfets and the cancellers.
- Isolation inverters p 1 / n 0.5, NOR latch with p 2 stacks and n 1 set and reset devices over n 0.5 feedback devices, output inverter and buffer. A dummy inverter on the unused latch output keeps both latch nodes equally loaded.

Wire estimates of 2 fF on outp and outn and 3 fF on the internal strobe are placed in the cell.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | inout | supply |
| VSS | inout | ground |
| INP | in | positive input |
| INN | in | negative input |
| CLK | in | CMOS strobe, evaluates while high, 62.5 MHz or slower |
| OUT | out | decision, high when INP was above INN |

## Results

The design deck `benches/cells/clkcomp_tb.sp` strobes at 62.5 MHz with 50 % duty from a kit inverter (p 2 / n 1) and feeds each input through 1 kohm. The input difference is 1 mV and changes sign in the middle of every reset phase, so OUT must toggle on every strobe. Resolution time is from the 50 % crossing of CLK to the 50 % crossing of OUT (the larger of the two directions is given). Kickback is the net charge through the INP source resistor from just before the rising CLK edge to 4 ns after it. Power is the VDD current of the cell, averaged over three strobes. The rows below are the schematic, with the deck as committed for tt and with the corner header replaced by build/corner/ss_hot.spice or build/corner/ff_cold.spice.

| Input common mode (V) | 0.45 | 0.6 | 0.9 | 1.1 | 1.3 |
|---|---|---|---|---|---|
| tt: CLK to OUT at 1 mV (ns) | 3.18 | 2.64 | 2.19 | 2.38 | 2.65 |
| ss_hot: CLK to OUT at 1 mV (ns) | 3.85 | 3.00 | 3.15 | 3.50 | 4.07 |
| ff_cold: CLK to OUT at 1 mV (ns) | 2.49 | 2.06 | 1.55 | 1.65 | 1.80 |
| tt: net kickback into INP per strobe (fC) | -2.4 | 1.6 | 4.9 | 5.9 | 5.7 |
| ss_hot / ff_cold: net kickback (fC) | -3.8 / 0.5 | -4.2 / 4.1 | -3.2 / 7.8 | -1.8 / 9.7 | -0.6 / 11.3 |
| tt: power (uW) | 33 | 37 | 43 | 49 | 55 |

The charge returns with the opposite sign on the falling edge, and the difference between the charges into INP and INN is below 3.6 fC everywhere. Without the cancellers the same pair kicked 5 to 40 fC from 0.45 to 1.1 V at ss, -40 C and 1.71 V (a scratch copy of this deck on the netlist without MKP and MKN).

The decision over the whole range is also a row of the spur bench (`comparator_range`), where the three comparators of the analog top decide 1 mV at 0.45, 0.6, 0.75, 0.9 and 1.1 V with both signs. All 30 decisions were right at tt, ss_hot and ff_cold, each at -40, 27 and 125 C (spur bench, schematic). The crossings of the ranges are in the crossings note.

Offset was taken from ten fixed-seed mismatch samples (seeds 11 to 20) with `benches/cells/clkcomp_offset.sp` (schematic, tt_mm section of the kit library, 27 C, 1.8 V, input common mode 0.9 V). For each sample a binary search of nine steps over ±15 mV finds the input at which OUT changes, from a fresh operating point for every step.

| Figure | Value |
|---|---|
| Mean threshold | +0.84 mV |
| Threshold sigma, 10 samples | 2.09 mV |

Ten samples leave about 25 % uncertainty on the sigma. With mismatch, a 1 mV input is below the offset of many samples, so the spur bench's mismatch runs count up to 15 wrong decisions of 30. That figure is printed there and judged only at the corners.

## Problems met

- Latch state fed back into the decision. The first output latch (a NAND pair) loaded outp and outn with gates whose channels depended on the held state, and the comparator kept its previous decision at 1 mV. Inverters now isolate the StrongARM outputs, and the latch is a NOR pair.
- No decision at a 0.55 V input. With a W 16 / L 0.5 pair and reset switches on the pair drains, the drains took over 6 ns to fall far enough to turn on the latch nfets. Dropping the drain reset switches and moving to a short, wide pair fixed 0.55 V at all three corners.
- Offset after the speed fix. Without the drain reset the latch engages early, and with a W 54 pair and W 2 / L 0.15 latch devices the sigma was 3.5 mV. Latch devices at L 0.5 gave 3.0 mV, and a W 80 / L 0.15 pair brought it to 2.46 mV at the cost of about 45 % more kickback.
- No decision at 0.5 V at tt and ff_cold, and at 0.52 V (V_LO) at ss, -40 C, 1.71 V (design review R23), with the nfet_01v8 pair of the first cut. At ss and -40 C that device conducts 5 nA per 10 um at 0.45 V, and nfet_01v8_lvt 44 nA, far too little to discharge the drains within the 8 ns high phase. A PMOS pair was ruled out, since it has only about 0.6 V of source-gate voltage at a 1.1 V input and 1.71 V. The native pair with the current-limiting tail fixed the whole range.
- Kickback of 45 to 74 fC per strobe in the first cut, against the 6 to 12 fC that design review R9 assumed. The native pair alone gave 5 to 40 fC at ss, -40 C and 1.71 V, and the cancellers bring the net charge per strobe to between -4.2 and 11.3 fC at the corners.
