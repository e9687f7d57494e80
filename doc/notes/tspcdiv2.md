# tspcdiv2

clk_sys (62.5 MHz) is made from REF (125 MHz) by one TSPC divide-by-two stage, the same circuit as a stage of tspcdiv16. It is the nine-transistor positive-edge TSPC flip-flop with qb fed back to its data input and one inverter from qb to OUT. The clock is slow, so every device is near minimum (pfets 0.84 um, nfets 0.42 to 0.55 um, L 0.15) and the buffer is p/n 2. There is no reset.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | inout | supply |
| VSS | inout | ground |
| CLK | in | 125 MHz REF, CMOS |
| OUT | out | 62.5 MHz clk_sys |

## Results

The design bench drives CLK from a 200 ps ramp through 50 ohm and a kit inverter of p 2 um / n 1 um, and loads OUT with the 20 fF estimate of the clk_sys input. Delay is from the rising 50 % crossing of CLK to the 50 % crossing of OUT.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Divide ratio | 2 | 2 | 2 |
| CLK to OUT rising (ps) | 221 | 271 | 186 |
| CLK to OUT falling (ps) | 243 | 346 | 182 |
| Power (uW) | 6.3 | 5.8 | 6.8 |

Run for every column: benches/cells/tspcdiv2_tb.sp on the tspcdiv2 schematic, as committed for tt and with the corner header replaced by build/corner/ss_hot.spice or build/corner/ff_cold.spice for the other two. The dynamic nodes hold for half a REF period (4 ns), and the ss_hot run at 125 C shows no loss of state.
