# clkcomp

The comparator is an NMOS-input StrongARM latch followed by an SR latch that holds the decision between strobes. CLK is buffered by two inverters inside the cell (strobe). While CLK is low the StrongARM outputs outp and outn are reset to VDD. When CLK rises the tail switch turns on, the input pair discharges its drains, and the cross-coupled pair resolves: outn falls when INP is above INN. Two small inverters isolate the StrongARM outputs from a NOR SR latch, whose inputs are both low during reset, so OUT holds the last decision. OUT is high when INP was above INN at the last rising edge of CLK.

Sizes:

- Input pair W 80 / L 0.15 (12 um2). The area sets the offset, and the short channel gives the most current per width at a 0.55 V input, where the pair works near threshold.
- The pair drains have no reset switch. The latch nfets then start near threshold when CLK rises, which is what lets a 0.55 V input resolve within the 8 ns high phase.
- Tail W 2 / L 0.5 limits the peak current.
- Cross-coupled nfets and pfets W 3 / L 0.5, long enough that their mismatch does not dominate.
- Output reset pfets W 1, isolation inverters p 1 / n 0.5, NOR latch with p 2 stacks and n 1 set and reset devices over n 0.5 feedback devices. A dummy inverter on the unused latch output keeps both latch nodes equally loaded.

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

The design bench strobes at 62.5 MHz with 50 % duty from a kit inverter (p 2 / n 1) and feeds each input through 1 kohm. The input difference is 1 mV and changes sign in the middle of every reset phase, so OUT must toggle on every strobe. Resolution time is from the 50 % crossing of CLK to the 50 % crossing of OUT (both directions agree within 0.1 ns, the larger is given). Kickback is the charge through the INP source resistor from just before the rising CLK edge to 4 ns after it. Power is the VDD current of the cell, averaged over three strobes.

| Input common mode (V) | 0.5 | 0.55 | 0.9 | 1.05 | 1.3 |
|---|---|---|---|---|---|
| tt: CLK to OUT at 1 mV (ns) | no decision | 5.2 | 1.45 | 1.34 | 1.36 |
| ss_hot: CLK to OUT at 1 mV (ns) | 6.7 | 4.8 | 2.02 | 1.91 | 2.01 |
| ff_cold: CLK to OUT at 1 mV (ns) | no decision | 5.7 | 1.08 | 0.95 | 0.95 |
| tt: kickback into INP per strobe (fC) | 7 | 13 | 45 | 56 | 74 |
| tt: power (uW) | 17 | 31 | 45 | 50 | 57 |

Run for every row: benches/cells/clkcomp_tb.sp on the clkcomp schematic, as committed for tt and with the corner header replaced by build/corner/ss_hot.spice or build/corner/ff_cold.spice for the other rows. "No decision" means that OUT did not follow the input within the 8 ns high phase.

The kickback is almost entirely common mode. The difference between the charges into INP and INN is below 0.05 fC at 0.9 V and above, and 1.3 fC at 0.55 V, where the two sides switch at different times. The charge returns with the opposite sign on the falling edge. At 0.9 V and above the comparator kicks 45 to 74 fC at tt (44 to 76 fC at the other corners), against the 6 to 12 fC that design review R9 assumes. Most of it is the channel charge of the input pair and its drain swing coupled through the gate-drain overlap.

Offset was taken from ten fixed-seed mismatch samples (seeds 11 to 20) with benches/cells/clkcomp_offset.sp (schematic, tt_mm section of the kit library, 27 C, 1.8 V, input common mode 0.9 V). For each sample a binary search of nine steps over +-15 mV finds the input at which OUT changes, from a fresh operating point for every step, so the result has no memory of earlier strobes.

| Figure | Value |
|---|---|
| Mean threshold | +0.31 mV |
| Threshold sigma, 10 samples | 2.46 mV |

The sigma meets the 2.5 mV target by a small margin, and ten samples leave about 25 % uncertainty on it. The kit scales its threshold mismatch up by about 1.4 at L 0.15, so the pair alone accounts for about 1.9 mV.

## Problems met

- Latch state fed back into the decision. The first output latch (a NAND pair) loaded outp and outn with gates whose channels depended on the held state, and the comparator kept its previous decision at 1 mV. Inverters now isolate the StrongARM outputs, and the latch is a NOR pair.
- No decision at a 0.55 V input. With a W 16 / L 0.5 pair and reset switches on the pair drains, the drains took over 6 ns to fall far enough to turn on the latch nfets. Dropping the drain reset switches and moving to a short, wide pair fixed 0.55 V at all three corners. The 0.5 V end of the range still fails at tt and ff_cold.
- Offset after the speed fix. Without the drain reset the latch engages early, and with a W 54 pair and W 2 / L 0.15 latch devices the sigma was 3.5 mV. Latch devices at L 0.5 gave 3.0 mV, and cross-coupled pfets of W 4 / L 1 changed nothing, so the pair dominated. A W 80 pair brought the sigma to 2.46 mV at the cost of about 45 % more kickback. The decision time at 0.55 V did not change, because the pair current and its drain capacitance grow together.
- A PMOS input pair was ruled out, since pfet_01v8 conducts about 1 uA (W 16 / L 0.5) at 0.9 V of source-gate voltage, so it would fail at the 1.05 V window threshold.
