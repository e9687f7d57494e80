# tspcdiv16

The divider is four ripple-connected TSPC divide-by-two stages. Each stage is the nine-transistor positive-edge TSPC flip-flop with its inverting output (qb) fed back to its data input, followed by one inverter that buffers qb into the clock of the next stage. The last inverter drives OUT, so OUT toggles on the rising edge of clk4 and every stage changes state on the rising edge of its own clock. There is no reset and the divider starts from whatever state it powers up in.

Sizes follow the clock rate of each stage:

- Stage 1 runs from the 2 GHz CLK and is sized for a 3 GHz toggle at ss_hot with margin (pfets 1.5 to 2 um, nfets 0.84 to 1.26 um, all at L 0.15). CLK sees 5.5 um of gate (two pfets and two nfets).
- Stage 2 is about two thirds of stage 1, and stages 3 and 4 are near minimum, since they run at 500 and 250 MHz.
- The nfets stacked under y and qb are wider than the single data nfet so that the two evaluating stacks are not slower than the precharge.
- Each buffer inverter is p/n 2 for equal edges. A 2 fF wire estimate sits on each internal clock (clk2, clk3, clk4).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | inout | supply |
| VSS | inout | ground |
| CLK | in | 2 GHz CMOS clock from a cml2cmos output |
| OUT | out | 125 MHz FB clock to the PFD |

## Results

The design bench drives CLK from a 50 ps ramp through 200 ohm and two kit inverters (the last one p 4 um / n 2 um, standing in for a cml2cmos output stage). OUT is loaded with the PFD's FB input estimate of 10 fF and an inverter of p 1 um / n 0.5 um. Delay is from the 50 % crossing of CLK to the 50 % crossing of OUT, traced back through the rising edges of clk4, clk3 and clk2 to the CLK edge that caused it. Power is the VDD current of the divider alone over one OUT period.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Divide ratio | 16 | 16 | 16 |
| CLK to OUT rising (ps) | 475 | 612 | 379 |
| CLK to OUT falling (ps) | 508 | 683 | 393 |
| Power at 2 GHz (uW) | 155 | 145 | 165 |

Run for every column: benches/cells/tspcdiv16_tb.sp on the tspcdiv16 schematic. The tt column is the deck as committed, and the ss_hot and ff_cold columns are the same deck with its corner header replaced by build/corner/ss_hot.spice or build/corner/ff_cold.spice.

The first stage was checked at ss_hot with benches/cells/tspcdiv16_fmax.sp (schematic, ss_hot, 1.71 V, 125 C). It divides by exactly 16 with CLK at 3, 4, 5 and 6 GHz, so the 3 GHz requirement holds with a factor of two in hand. We did not search for the upper limit.

## Warm start

The loop bench sets the divider state by .ic. Each stage holds one bit in its qb node, and the other nodes follow from that bit and from the level of the stage's own clock. Under an instance named xdiv the nodes are xdiv.stageK_x, xdiv.stageK_y and xdiv.stageK_qb for K from 1 to 4, and the stage clocks are xdiv.clk2, xdiv.clk3 and xdiv.clk4 (stage 1 uses CLK and stage 4 drives OUT).

| Node | Stage clock low | Stage clock high |
|---|---|---|
| stageK_qb | chosen bit | chosen bit |
| stageK_x | NOT qb | 0 |
| stageK_y | VDD | NOT qb |
| clk(K+1), or OUT for stage 4 | NOT qb | NOT qb |

The stage clock of stage K+1 is NOT qb of stage K, so the table fixes every node once the four qb bits and the level of CLK are chosen. The stack nodes (stageK_xtop, stageK_yfoot, stageK_qbfoot) can be left to the operating point. The 16 combinations of qb bits give the 16 phases of OUT. We checked the table once, by starting the design bench (tt, schematic) from the state qb = 1, 0, 1, 0 for stages 1 to 4 with CLK low. OUT starts high, falls 1.69 ns later and then runs at exactly 125 MHz with no extra or missing edge. The loop bench itself was not run.

