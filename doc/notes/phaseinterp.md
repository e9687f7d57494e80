# phaseinterp

The unit is five current-starved inverter pairs in cascade. The first inverter of each pair is starved from the flat reference, and its output (the middle node) carries 16 identical unit elements. A unit is a 1 um x 1 um cap_mim_m3_1 (about 2.6 fF) whose bottom plate an nfet switch (W=1.5) grounds when the unit is on. When the unit is off, a minimum nfet clamp (W=0.42, L=0.15) between the bottom plate and the middle node holds the plate at the middle node level during the low phase. Stage 1 switches 16 of its units with bit 4, stage 5 switches one with bit 0, and the remaining units of each stage are dummies held off, with the switch gate at VSS and the clamp gate at vbleed. Every middle node therefore carries the same load at code 0, and a unit is meant to be worth the same in every stage. The cell follows the phase interpolator of *Design of an Integrated Fractional Frequency Divider Circuit* (sections 4.5 and 4.5.2), with switched loads in place of interpolation.

The units of one bit share one bottom-plate net, one switch and one clamp, so the schematic draws them as one element: a MIM, a switch and a clamp, each with mult = 2^k (CUk, MUk, MTk). The dummies of a stage are a second element with mult = 16 - 2^k (CDk, MDk, MEk). The MIM instance passes its count as mult as well as m, because the kit scales the MIM's mismatch with mult and the symbol alone would pass only m. The layout will draw separate unit capacitors on the shared net, so the extracted netlist stays about as small.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| CLKIN | in | 2 GHz CMOS clock from cml2cmos |
| S4 S3 S2 S1 S0 | in | code, static CMOS levels, set before LOAD toggles |
| LOAD | in | toggle to take the code |
| CLKOUT | out | lane clock spine (200 fF plus a clkbuf_8 input) |
| NFLAT, PFLAT | in | flat bias gates, mirrored at 5 uA/um (nfet) and 2.5 uA/um (pfet) at L=0.5 |

What sets the sizes:

- The starve devices set the step. The nfet (W=270, L=0.5) carries 1.35 mA and the pfet (W=770, L=0.5) 1.9 mA. The pfet is given more current because the pull-up of the middle node was the slower side, and the falling-edge step is still about 17 % larger than the rising one at tt.
- The series switching devices are small (nfet 5.5, pfet 11) and the restorer is strong (8/4), so that the next stage sees a sharp input edge. In our first trial, with series devices of 10/20 and a 5/2.5 restorer, the restorer edges were 100 to 150 ps long and set the stage delay, which also made the rising delay 75 ps longer than the falling one (CLKOUT at 35 % duty cycle).
- The inverter that drives stage 1 (6/3) sets the 15 to 16 carry. A weak 3/1.5 inverter made the carry right at tt but not over the corners (-3.4 ps at ss_hot and 1.5 ps at ff_cold). The 6/3 inverter halves that spread but makes the carry small at tt (0.35 ps rising), and the falling delay is now 14 ps longer than the rising one at code 16.
- The output driver starts with an inverter of the same size as a stage input, so that stage 5 sees the same load as the others, and drives the spine with a 20/10 inverter.
- The clamp gate of an off unit sits at vbleed, the gate of a diode-connected minimum nfet fed with 2.5 uA from PFLAT (a 1/0.5 pfet), about one threshold above VSS. The clamp then conducts only while both of its ends are near VSS, so it pulls the plate to 0 V in every low phase and stays off during the edges. The select-bar inverter that drives the clamps of a stage has its pfet source on vbleed instead of VDD. A clamp gate at VDD shorts the off unit during the edges as well, so the off unit then loads the node with its bottom plate junctions and the step is lost (see the failures). A 10 um x 10 um MIM (about 200 fF) on vbleed holds it within 40 mV (0.74 to 0.81 V at tt). Without it the kicks of the clamp gates moved vbleed between 0.39 and 0.93 V every cycle.
- A clock tap and its inverter sit on every middle node and clock that stage's latches: 4/2 and 4/2 in stages 3 to 5, 4/2 and 8/4 in stage 2, and 8/4 and 12/6 in stage 1, whose latches carry the whole word. The larger tap on mid1 also lowers the weight of a stage 1 unit (carry 1.5 ps with a 4/2 tap, 0.65 ps with 8/4, at tt with the 3/1.5 input inverter). Each middle node also carries a 3 fF wire estimate. The drawn unit carries 55 to 78 fF on each middle node once extracted, and gives no output edge, so the benches keep the schematic until the layout carries less (layout note).
- The select and capture-enable muxes are 1/2 transmission gates, and msel and cen have 6/3 drivers. With minimum muxes, bits 2 and 0 were lost at ss -40 C: the d2 node charged through two minimum gates while cen_b still held the hold gate on.
- The forwarding inverters are 2/1 and the forwarding latches 1/2 transmission gates. On the stage 1 and stage 2 paths they are larger (q0_4 8/4 into a 4/8 latch, h1_3 4/2 into a 2/4 latch), and the select drivers scale with their switches (8/8 on the 16 switches of stage 1, 6/3, 3/1.5, 1.68/0.84 and 1/0.5). The nfet of the stage 1 driver is as large as its pfet so that sel1 falls early, because its input rises late through the latch pfet.

## Coherent update

Every select changes while its own middle node is low, that is after a rising CLKIN edge has passed the stage and before the following falling edge reaches it. A rising output edge then sees the old code in every stage and the next falling output edge sees the new code in every stage. We change the loads in the low phase because both connections of the bottom plate (the switch to VSS and the clamp to the middle node) hold it near 0 V there, so a change moves almost no charge.

- LOAD passes four TSPC flip-flops (ld1 to ld4) clocked by ckf. ckf is taken from the stage 1 input through two inverters, so it rises just after mid1 falls.
- msel = ld2 XOR ld4 is two cycles long. It switches the select mux of every bit (d1) from the held word to S, so the mux output has a whole cycle to settle.
- cen is ld2 XOR ld3 registered on ckf by a fifth TSPC flip-flop, so it comes one clock-to-output after ckf (within 150 ps at ss_hot) and lasts for the second cycle of msel only. It switches a second mux per bit (d2) from the held word to d1. L0 therefore takes all five bits at the end of that cycle and none at the end of the first, even where d1 is still moving then.
- d2 drives L0 through a static feed buffer (one or two inverters), so L0 and its feed inverter are charged from the supply and not through three transmission gates in series.
- The capture register is a master-slave pair of dynamic latches per bit. L0 is open while mid1 is high and L1 while mid1 is low. The held word is sel1 for bit 4, q0 (the L0 output after its feed inverter) for bits 3 and 1, and the L1 output after one inverter for bits 2 and 0. The register is refreshed every cycle, and its power-up state is some code that stays until LOAD first toggles.
- Stages 2 to 5 take the word through transmission-gate latches that are open while their own middle node is low. A latch forwards the inverted bit, and each bit reaches its own stage inverted so that the latch node drives the select inverter directly. Bits 3 and 1 have one feed inverter and no inverter between L1 and the stage 2 latch, which shortens the L1 to L2 hop.

Because a latch is open for the whole low phase, a hop only has to fit inside the half period that follows the edge, not inside one stage delay, so we did not use edge-triggered forwarding. A toggle of LOAD reaches the selects three to four cycles later, so S must hold for four cycles after LOAD toggles (at ss_hot, until about 350 ps after the fourth rising CLKIN edge). The logic holds the code far longer than that.

## Figures

The pi bench (`signoff sim signoff/easyquad.toml pi --corner C -j 1`, schematic) biases the unit from cgm_bias, as quadcore does, with the I unit's flat gates as a static load. CLKIN has 30 ps edges behind 300 ohm, S and LOAD 50 ps edges behind 1 kohm, and CLKOUT drives the spine (200 fF and the kit's clkbuf_8). The bench prints the 32-code table of both edges in its log. Rising and falling refer to the CLKOUT edge.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Delay at code 16, rising, falling | 591.8 ps, 605.8 ps | 747.0 ps, 766.5 ps | 442.6 ps, 456.6 ps |
| Span, rising, falling | 34.1 ps, 40.0 ps | 50.1 ps, 60.7 ps | 18.9 ps, 22.6 ps |
| Span below and above code 16, rising | 17.2 ps, 16.9 ps | 24.3 ps, 25.9 ps | 9.8 ps, 9.1 ps |
| Span below and above code 16, falling | 20.2 ps, 19.8 ps | 30.2 ps, 30.5 ps | 11.6 ps, 11.0 ps |
| Mean step, rising, falling | 1.10 ps, 1.29 ps | 1.62 ps, 1.96 ps | 0.61 ps, 0.73 ps |
| Smallest step, rising, falling | 0.35 ps, 0.52 ps (both 15 to 16) | -2.03 ps, -0.04 ps (both 15 to 16) | 0.57 ps (23 to 24), 0.44 ps (15 to 16) |
| Largest step, rising, falling | 1.17 ps, 1.41 ps | 1.80 ps, 2.14 ps (0 to 1) | 0.67 ps, 0.84 ps |
| Carry 15 to 16, rising, falling | 0.35 ps, 0.52 ps | -2.03 ps, -0.04 ps | 0.60 ps, 0.44 ps |
| Steps over the mean step, smallest, largest | 0.32, 1.09 | -1.26, 1.11 | 0.61, 1.16 |
| R1 updates, edges outside the window, worst excess | 0 | 4, 0.57 ps | 0 |
| Power of one unit with its driver | 7.16 mW | 6.65 mW | 7.66 mW |
| Bench CPU time, user and system | 344 s | 317 s | 354 s |

The CPU times were taken with the three corners in parallel and five to seven of the machine's eight cores busy. The run before the last mux change, the same deck to within eight gate sizes, took 434, 406 and 447 s under a heavier load, so the figures carry a spread of about 30 %. The budget is 7 minutes (420 s) a point.

The unit weights (the delay of code 2^k over 2^k units, rising) show where the carry comes from. Stages 5 to 2 agree within 3 % at tt and 10 % at the other corners, and stage 1 does not:

| Unit weight, stage 5, 4, 3, 2, 1 | tt | ss_hot | ff_cold |
|---|---|---|---|
| 3/1.5 input inverter (bench, earlier run) | 1.14, 1.16, 1.14, 1.14, 1.10 ps | 1.54, 1.64, 1.70, 1.71, 1.44 ps | 0.59, 0.60, 0.60, 0.60, 0.67 ps |
| 6/3 input inverter (bench, final) | 1.10, 1.13, 1.13, 1.11, 1.08 ps | 1.77, 1.77, 1.76, 1.73, 1.52 ps | 0.58, 0.60, 0.62, 0.62, 0.61 ps |

The four R1 edges at ss_hot are the first falling edge after a 16 to 15 update with LOAD at 8 to 11 sixteenths of the period, 1.0 to 1.5 ps later than code 16 (the window allows 0.97 ps). sel1 falls there while mid1 starts to rise.

At the ss -40 C crossing (`--at temp=-40`, 330 CPU s) every bit is now taken: the falling table rises from 756.2 to 838.6 ps in steps of 2.0 to 2.9 ps, and codes 0 to 15 of the rising table rise from 724.2 to 745.8 ps. The rising table is not monotonic above code 16, though: code 16 is 5.7 ps below code 15, and codes 16 to 31 span only 10.2 ps. With stage 1 loaded the later stages' rising steps shrink, which we have not explained. That run puts 326 edges outside the R1 window (worst 41.5 ps, against a table that is itself out of order). Before the 1/2 muxes, bits 2 and 0 were lost there whenever bit 4 was clear.

## Attempts on R1 and the carry

The first bench run of each step used the design decks (`probe` decks of one unit on cgm_bias with the updates of the bench) or the pi bench, as named. Each step adds to the one before unless it says otherwise.

| Step | What changed | Result | Kept |
|---|---|---|---|
| 1 | Two-cycle msel, registered cen, second mux per bit (design deck, minimum gates) | Bit 4 still lost at ss_hot: L0 reached 0.9 V through three minimum gates into the 3/1.5 feed inverter | no |
| 2 | Wider bit 4 gates (1/2) and a static feed buffer in front of L0 | Every bit taken at every corner. pi bench at tt: 73 edges outside the window, worst 5.0 ps, all the first falling edge after an update that turns stage 2 off; design deck at ss_hot: worst 19.7 ps | yes |
| 3 | Forwarding inverters 2/1, latches 1/2, select drivers doubled (design deck, tt) | 8/7 and 23/24 within 0.65 ps; 15/16 first falling edge 2.1 to 2.9 ps late | yes |
| 4 | One feed inverter and no h1_b inverter for bits 3 and 1 (design deck, tt) | 15/16 1.8 to 2.3 ps late | yes |
| 5 | 200 fF MIM on vbleed (design deck, tt) | 15/16 1.2 to 2.2 ps late; vbleed steady | yes |
| 6 | Stage 1 clock tap 8/4, its second inverter 12/6 (design deck, tt) | R1 unchanged; carry 1.5 to 0.65 ps | yes |
| 7 | q0_4 8/4, bit 4 L1 4/8 (design deck) | tt 0.9 to 1.4 ps late at 15/16, ff_cold clean, ss_hot up to 5.7 ps | yes |
| 8 | Clock taps moved to the restorer outputs (design deck, ss_hot) | Delay +46 ps, rising and falling 25 ps apart, 15 to 19 ps outside the window | no |
| 9 | h1_3 4/2, stage 2 latch clock 8/4 (design deck, ss_hot) | Stage 2 updates 1.3 to 1.4 ps late, stage 1 6.7 ps | yes |
| 10 | Stage 1 select driver 8/8 (pi bench) | tt 16 edges, 0.46 ps; ss_hot 65 edges, 2.6 ps (six-cycle slots); ff_cold 0 | yes |
| 11 | Stage 1 input inverter 6/3 (pi bench, five-cycle slots) | tt 0, ss_hot 4 edges (0.57 ps), ff_cold 0 | yes |
| 12 | All clock taps 6/3 (design deck, ss_hot) | stage 1 11 ps late | no |
| 13 | Stage 1 clock tap 5/2.5 with the 6/3 input inverter (design deck) | carry 0.7 ps at tt, -1.0 ps at ss_hot, 0.78 ps at ff_cold; stage 1 update at ss_hot 5.7 ps late | no |
| 14 | Stage 1 select driver 8/12 (design deck, ss_hot, LOAD at 9/16) | 16 to 15 first edge 1.5 to 1.9 ps late instead of 1.6 to 2.0 ps | no |
| 15 | q0_4 12/6 on top of 14 (design deck, ss_hot) | bit 4 capture fails again (24 ps) | no |
| 16 | Bit 4 L1 pfet clocked from in2 through its own 3/1.5 inverter (design deck, LOAD at 9/16) | ss_hot: 16 to 15 first edge 0.9 ps late instead of 1.8 ps, but 15 to 16 2.7 ps instead of 2.3 ps; every delay 8 to 10 ps longer from the load on in2 | no |
| 17 | Select, enable and L0 gates of bits 3 to 0 at 1/2, msel and cen drivers 6/3 (pi bench) | every bit taken at ss -40 C; tt 0, ff_cold 0, ss_hot 16 edges (1.08 ps), because the larger L0 gates load ck1 and ckb1 | no |
| 18 | As 17 with L0 of bits 3 to 0 back at minimum (pi bench) | every bit taken at ss -40 C; tt 0, ss_hot 4 edges (0.57 ps), ff_cold 0 | yes |
| 19 | Stage 1 latch clock 16/8 instead of 12/6 (design deck, ss_hot, LOAD at 9/16) | 16 to 15 first edge 2.2 to 2.5 ps late instead of 1.6 to 2.3 ps | no |
| 20 | Bit 4 L1 pfet on its own 6/3 inverter from ck1 (design deck, ss_hot, LOAD at 9/16) | 3.5 to 3.8 ps late | no |

Input inverter trials for the carry (design deck, rising carry at tt, ss_hot, ff_cold): 2/1 gave 0.32, -5.1 and 1.9 ps; 3/1.5 gave 0.63, -3.8 and 1.45 ps; 6/3 gave 0.34, -2.2 and 0.56 ps; 12/6 gave 0.30, -2.2 and 0.37 ps.

## Open problems

- R1 misses at ss_hot by four edges (0.57 ps beyond the window), the first falling edge after a 16 to 15 update. Stage 1's select latch opens through ckb1 about 100 ps after mid1 falls at ss_hot, and sel1 falls through the latch pfet. An earlier clock for that pfet made the edge later, not earlier (attempts 19 and 20), so the late edge is not simply a late select. The settling of the 16 bottom plates after the switches turn off, through the weak clamps, is the next thing to look at.
- The carry does not follow the other steps over the corners (0.35 ps at tt, -2.03 ps at ss_hot, 0.60 ps at ff_cold, rising). Stage 1's input comes from an inverter and the others' from a loaded stage, and the two scale differently. Every corner misses the 0.75 lower bound on a step over the mean step (0.32, -1.26, 0.61).
- The step grows with the MIM and high-resistance corners together, because the flat current is k*VDD/R and the step is about C*VDD/I. The mean rising step is 0.61 ps at ff_cold and 1.62 ps at ss_hot, so the largest step at ss_hot (2.14 ps, falling) misses 1.44 ps and the span on the upper side of code 16 at ff_cold (9.1 ps) misses 12 ps. A flat current set by a MIM (a switched-capacitor reference) would cancel the capacitor corner; we have not tried it.
- The power of one unit with its driver is 7.16 mW at tt, over the 6 mW budget. It was 6.21 mW in the first cut. The two added flip-flops, the muxes and buffers, the larger forwarding path and the stronger input inverter added about 0.95 mW.
- The pi bench takes 317 to 354 CPU s a corner, close to its 420 s budget, and up to 447 s when the machine is busier.
- The falling delay is 14 ps longer than the rising one at tt, so CLKOUT has about 47 % duty cycle. The detector averages both edges, so the quadrature does not depend on it, but the duty cycle of the lane clock does.

## Code path with the drawn wiring

The drawn unit carries 10 to 120 fF of wiring on most nets of its code path, where the schematic has none (table in the layout note). We tried to size the code path for that wiring in two ways, and neither gave a unit whose selects move inside the low phase of their stages, so xschem/phaseinterp.sch and the drawing are unchanged. The design deck runs below are benches/cells/phaseinterp_tb.sp with an ideal flat bias, 37 to 50 CPU s each. The current is that of the unit's own supply in that deck, where the schematic draws 3.96 mA at tt.

First, the extraction's figure for every code path net of 10 fF or more (83 nets, the capacitance to every other net summed) went on the schematic netlist as a capacitor to VSS, and devices were widened in that netlist. The rule "1 um of nfet per N fF" sizes every code path driver, the transmission gates included, for the wiring and gate load on its output, with the clock taps left alone unless stated.

| Trial at tt, schematic with the estimates | Result | Current |
|---|---|---|
| No change | cen stays below 0.03 V and the selects keep their power-up word, as on the extraction (cen 0.58 V, 6.03 mA) | 4.47 mA |
| ckf inverters 3 and 3.3 times, the toggled XOR and its inverters 3 times, the enable synchroniser 2 times, cen_b 1.33 times | cen swings, but toggled peaks at 1.54 V and a1_4 at 0.54 V, and no bit follows the table | 5.41 mA |
| 1 um per 15 fF, at most 4 times, ckf_b 3 times | bit 4 follows the table, but sel1 moves 296 to 348 ps after mid1 falls, after mid1 has risen again; bits 3 to 0 are late or wrong | 6.14 mA |
| As above, clock taps, clock inverters and the stage 1 select driver 2 times | sel1 moves 249 to 260 ps after mid1 falls, bit 3 is a slot late, bits 2 to 0 are wrong | 6.76 mA |
| 1 um per 8 fF, at most 6 times, taps as above | bit 1 follows the table, but sel4 moves 383 to 478 ps after mid4 falls; bits 4, 3, 2 and 0 are wrong | 7.63 mA |
| 1 um per 5 fF, at most 10 times, taps as above | ck1 and ck2 reach only 1.43 and 1.45 V under the latch gates; the selects move 177 to 374 ps after their middle nodes fall | 10.58 mA |
| 1 um per 8 fF with half of the extracted wiring | bits 4 to 1 follow the table, with selects 223 to 285 ps after their middle nodes fall; bit 0 is wrong | 7.13 mA |

Second, the sizes went into the schematic, which was drawn and extracted again (`make layout`, 90 CPU s) and simulated from its merged extraction. Trial 1 is the 1 um per 8 fF sizing capped at 4 times, with ckf_b 3 times and the taps unchanged. Later trials add to trial 1.

| Trial on the extraction | Design deck at tt | Current |
|---|---|---|
| 1 | every slot after the first capture ends on its code, and 43 output edges come without a gap; the selects move up to 471 ps after their middle nodes fall, and ck1 and ck2 peak at 1.68 and 1.65 V | 8.54 mA |
| 2: taps 16/8 (stage 1) and 8/4, clock inverters as large, latch gates at most 2/4 | 30 of 45 output edges | 7.72 mA |
| 4: taps of stages 2 to 5 at 10/2 with 4/6 clock inverters, so that ck rises early on a falling middle node, latch gates 3/3 | the selects move 209 to 437 ps after their middle nodes fall; 39 of 45 output edges | 7.95 mA |
| 5: forwarding inverters 6/3 to 12/6, latch gates 4/4, stage 1 tap 20/8 with a 10/10 clock inverter | 32 of 45 output edges | 7.85 mA |

A third trial, with skewed taps in stage 1 as well (20/4 and an 8/12 clock inverter), shortened the window of the L0 latches, which open on the other phase of ck1 and ckb1, and no bit was taken.

The pi bench on these extractions (`signoff sim` with a copy of the configuration that has a layout key for phaseinterp) gives no figures. Trial 1 passes 665 of 668 edges at tt, but the output period departs from 500 ps by 20 to 75 ps at 137 places, at code changes as well as at updates, and one edge is lost at 253 ns, so the bench stops with "delays spread over 589.7 ps" (369 CPU s). At ss_hot trial 1 passes only 306 of 668 edges (304 CPU s), and trial 5 passes 531 of 668 at tt (405 CPU s). The present drawing, whose code path never takes a word, passes 659 of 668 edges at ss_hot, and the code does not move its delay (347 CPU s). The design deck at ss_hot gives 40 of 45 output edges on the present drawing and 25 on trial 1.

What we learnt from these runs:

- The extracted stages are about twice as slow as the schematic's. A middle node falls 127 to 155 ps after the one before it at tt (75 to 77 ps in the schematic) and 151 to 199 ps at ss_hot, so mid5 falls 560 ps after mid1 at tt, more than a period. A hop of the forwarding may take up to one stage delay.
- What sizing cannot meet is the part of each stage that comes after its middle node falls: the tap, the clock inverter, the latch and the select driver together must end inside a low phase of 250 to 310 ps. In trial 4 at tt, stage 1 takes 97 ps to ck1 (77 fF of wiring and about 95 fF of gates on a 16/8 tap), 49 ps to ckb1, 26 ps through the latch and 82 ps through the select driver into 83 fF of wiring and the 16 switches, 254 ps in all. Stage 5 takes 49 ps to ck5 and 18 ps to ckb5, its data arrives 34 ps later, and the latch and the select driver take 36 and 102 ps.
- With larger taps on the middle nodes the extracted unit loses output edges (trials 2, 4 and 5). Trial 1, whose taps are unchanged, loses them at ss_hot.
- The drawn core itself passes every edge at a fixed code. With the latch nodes of the present extraction held by sources in a copy of the design deck (code 0 and code 31), every output edge comes at tt and at ss_hot, and code 31 is 20.2 ps (rising) and 51.5 ps (falling) later than code 0 at tt, and 36.8 and 46.8 ps at ss_hot. The pi bench gives 34.1 and 40.0 ps for the schematic at tt, with cgm_bias in place of the ideal bias.
- The stage nets share the channel with the code path. In the present extraction in1 carries 47.4 fF to code path nets (19.7 fF to h1_2 alone), in2 and in3 about 11 fF each and mid1 10.5 fF, and in3 has 9.4 fF to sel2. In trial 1 at ss_hot the high time of mid1 varies from 210 to 270 ps and that of mid3 falls to 91 ps, where the present drawing holds 249 to 265 ps, With the 214 capacitors between stage nets and code path nets of trial 1 moved to ground in a copy of its netlist, the high times at ss_hot hold 245 to 265 ps, so the sharper edges of the sized code path disturb the starved stages through this coupling. In that copy the code path of trial 1 takes no word at ss_hot (ck1 peaks at 1.46 V), and at tt its selects are as late as before.
- The clock nets alone (ckf, ckf_b, ck1 to ck5, ckb1 to ckb5 and in1) carry 354 fF of wiring that switches every cycle, about 2.3 mW at 2 GHz and 1.8 V, and the sized code path draws 8.54 mA in the design deck against 3.96 mA for the schematic. The drawn unit cannot meet the 6 mW power row while its clocks are this long.

The next step is a drawing in which each stage's latches, select driver and switches sit together, with short clocks, and in which no code path track runs beside a stage net. ck1 and sel1 now cross the capture register and the hold muxes, and the middle nodes carry 47 to 57 fF. A placement rule that puts each forwarding inverter with the latch that drives it (a device whose gate is a latch node goes to that latch's stage) brought a2_3 from 45.0 to 14.4 fF and a4_1 from 34.1 to 16.9 fF with the present sizes. It passed DRC and LVS (`signoff run signoff/quadcore.toml -j 1`, 4.4 CPU minutes), but the cell grew to 61,523 um2 and 5,870 fF of wiring (quadcore 342,547 um2), so we did not keep it.

## First cut, ideal bias

These figures are from the first cut (one-cycle take, ideal flat bias), before the repair above.

All runs use the schematic netlist (build/spice/phaseinterp.spice), the emulated flat bias, CLKIN with 30 ps edges behind 300 ohm, and the spine load with the kit's clkbuf_8 netlist, which ngspice reads. "Clamped schematic" is the present one. "Floating-plate schematic" is the one before it, which had no clamp, so an off unit's bottom plate floated.

| Figure | tt, clamped schematic | tt, floating-plate schematic | Run |
|---|---|---|---|
| Delay CLKIN to CLKOUT, code 16, rising | 604.9 ps | 583.5 ps | pi_bench.py |
| Mean step (rising, falling) | 1.15 ps, 1.26 ps | 1.21 ps, 1.30 ps | pi_bench.py |
| Smallest and largest step, rising | 1.05 ps (0 to 1), 1.65 ps (15 to 16) | 0.82 ps (7 to 8), 1.49 ps (15 to 16) | pi_bench.py |
| Smallest and largest step, falling | 0.53 ps (15 to 16), 1.44 ps (16 to 17) | | pi_bench.py |
| Span, rising | 35.6 ps | 37.5 ps | pi_bench.py |
| R1 updates run, edges outside the window, worst excess | 96, 66, 2.85 ps | 96, 688, 1.46 ps | pi_bench.py |
| Power of one unit with its driver | 6.21 mW | 6.0 mW | pi_bench.py |
| Bench CPU time | 836 s | 479 s | pi_bench.py |
| Bit weights 0 to 4, rising | 1.06, 2.11, 4.31, 8.78, 18.33 ps | 1.01, 2.10, 4.39, 8.86, 18.8 ps | phaseinterp_tb.sp |
| Carry step 15 to 16, power | 1.60 ps, 6.18 mW | 1.39 ps, 5.97 mW | phaseinterp_tb.sp |

With the clamp, the delay of a code no longer depends on the codes run before it, and the edges after every update settle to within 0.4 ps of the code table. The figures below are from the floating-plate schematic, and those of the clamped schematic at these corners follow in the next section:

| Figure | ss_hot | ff_cold | Run |
|---|---|---|---|
| Mean step, rising | 0.57 ps | 1.00 ps | pi_bench.py, floating-plate schematic |
| Smallest and largest step, rising | -19.0 ps, 2.84 ps | 0.71 ps, 2.30 ps | pi_bench.py, floating-plate schematic |
| Carry step 15 to 16, rising | -19.0 ps | 2.30 ps | pi_bench.py, floating-plate schematic |
| Span | 17.6 ps | 31.0 ps (code 16 to 0: 16.2 ps, to 31: 14.8 ps) | pi_bench.py, floating-plate schematic |
| R1 edges outside the window, worst excess | 1048, 14.1 ps | 425, 0.98 ps | pi_bench.py, floating-plate schematic |
| Power of one unit with its driver | 5.4 mW | 6.5 mW | pi_bench.py, floating-plate schematic |

At ss_hot bits 4 and 0 are never taken, so the ss_hot figures describe a broken code path rather than the stage. A short trial at ss_hot showed why for bit 4: the take pulse arrives about 200 ps after mid1 rises instead of 40 ps, close to the moment L0 closes, and the mux output is only half way when it does, so the captured bit falls back on the next cycle. We did not find the cause for bit 0. At ff_cold the code path works, and the carry step (2.3 ps) and the 7 to 8 step (0.71 ps) fail the step limits.

### Merged units and KLU

We ran the pi bench (`signoff sim signoff/easyquad.toml pi --corner C -j 1`, schematic) on the schematic with separate units, on the merged schematic with the default solver, and on the merged schematic with `.options klu` as committed. The runs were made one after another on the same machine, with other simulations beside them, so their CPU times carry some spread. The edge records were read with the bench's own code.

| Figure | tt | ss_hot |
|---|---|---|
| Device instances in the netlist, separate and merged (both 469 counted with mult) | 469, 256 | 469, 256 |
| Merged against separate, default solver: largest difference of any edge | 3.1e-6 ps | 2.1e-9 ps |
| Merged with KLU against separate: largest difference of a code's delay | 3.0e-6 ps | 1.50 ps (code 0) |
| Bench CPU time, separate units, default solver | 347 s | 337 s |
| Bench CPU time, merged units, default solver | 215 s | 203 s |
| Bench CPU time, merged units, KLU | 200 s | 174 s, 166 s (two runs) |

At tt every figure the bench prints is the same to its last digit in all three runs. Merging the units changes no edge at either corner, so the merge is exact. After the wires got their net names back, a last run of the merged schematic with KLU gave the same edges again, in 184 s at tt and 168 s at ss_hot.

KLU changes the ss_hot figures, because the operating point at time zero differs, and with it the power-up state of the capture latches. The first edges, before the first LOAD is taken, come about 25 ps later with KLU, as if bit 4 were set, and at ss_hot the unit then settles slowly from its power-up state. Code 0, the first entry of the code table, is 1.50 ps later with KLU, code 1 0.73 ps, and the difference halves about every slot to under 0.02 ps from code 15 on. That gives 864 edges outside the window instead of 865, a span of 23.6 ps instead of 25.1 ps and a mean step of 0.76 ps instead of 0.81 ps. The largest step (3.71 ps) and the carry (-24.1 ps) are the same. The code table at ss_hot therefore depends on the power-up word for its first 15 codes (about 40 ns). At tt each slot settles within 0.1 ps, so the two cycles of lead sufficed there. The bench now leads with eight cycles, which also flush the four synchroniser flip-flops and the enable register.

The merged schematic with KLU gives these figures at the other corners:

| Figure | ss_hot | ff_cold | Run |
|---|---|---|---|
| Mean step, rising | 0.76 ps | 0.66 ps | pi_bench.py, merged schematic |
| Smallest and largest step, rising | -24.1 ps, 3.71 ps | 0.50 ps, 1.89 ps (15 to 16) | pi_bench.py, merged schematic |
| Span, rising | 23.6 ps | 20.5 ps | pi_bench.py, merged schematic |
| Delay at code 16, rising | 732.3 ps | 457.6 ps | pi_bench.py, merged schematic |
| R1 edges outside the window, worst excess | 864, 15.7 ps | 2, 0.0003 ps | pi_bench.py, merged schematic |
| Power of one unit with its driver | 5.69 mW | 6.62 mW | pi_bench.py, merged schematic |
| Bench CPU time, user and system | 174 s | 182 s | pi_bench.py, merged schematic |

## Failures met on the way

- The first registers were clocked from the stage output through two inverters. The load then changed 250 to 300 ps after the middle node edge, on the next edge. We moved the clock tap to the middle node.
- With flip-flops in stages 2 to 5, the hop (clock to Q plus setup, about 120 ps) exceeded the stage delay (about 95 ps), so stage 2 took the word one cycle after stage 1. We replaced those flip-flops with latches that open after the edge.
- ngspice ignored `m=` on a subcircuit instance in the first sizing deck, which made the unit look 16 times weaker, so every unit was drawn as its own instance (80 MIMs with 160 devices in a unit, most of the chip's transistors). We did not keep that deck and did not find the cause again. A small deck with four separate kit MIM and switch instances against one of each with m = 4 gives the same delay to the femtosecond, and the pi bench gives the same edges (see Merged units and KLU), so the units are merged again.
- Carry: a unit in the 16-unit stage was worth 0.99 ps and in the one-unit stage 1.15 ps, because the middle nodes carried different total loads. Every node now carries 16 units, switched or dummy.
- A 2/1 clock tap on mid1 could not drive the eight TSPC flip-flops, and the captured word changed during the rising edge of mid1. We moved the synchroniser clock to its own inverter pair on the stage 1 input and made the capture register a pair of latches on the mid1 phases.
- The take pulse arrived at the end of the L0 window and L0 closed on a half-way level, which left a select driver input at 1 V. We buffered the XOR output and sized the inverters that feed a select driver.
- With minimum feeds and a two-inverter latch clock, selects changed 200 to 240 ps after the middle node fell, on top of the next rising edge. The sized feeds brought this to 100 to 230 ps, which is still late in stage 1 and stage 2.
- A replica stage in front of stage 1, to give it the same input edge as later stages, made the carry worse (0.03 ps), because the later stages also slow each other when several are loaded. We trimmed the input buffer instead.
- Clocking the latch pfets from the middle node directly made the selects about 35 ps earlier, but its gate load, and the padding that kept the nodes equal, spread the steps from 0.54 to 2.34 ps. We did not keep it.
- An off unit's bottom plate floated and settled over many cycles to a level that depended on the code history (about -0.43 V since power-up, 0 V if switched off later), so a code's delay drifted by 0.3 to 0.8 ps. We added a clamp from the plate to the middle node on every unit.
- The first clamp was a transmission gate (nfet 0.75 and pfet 1.5, then both 0.42/0.5) driven by the select and its complement. It shorted the off unit during the edges, so the off unit loaded the node with its bottom plate junctions, about as much as the MIM itself. The rising step fell to half and the falling step to zero, and the delay grew by 70 to 160 ps. We replaced it with a single nfet clamp whose gate is held about one threshold above VSS, which conducts only in the low phase.
- The take pulse of one cycle arrived at ss_hot about 200 ps after mid1 rose, close to the moment L0 closed, and the captured bit 4 fell back on the next cycle. A two-cycle take alone lets the first window close on a half-way level. We now hold the mux for two cycles and let a registered enable take the word in the second.
- With the registered enable, L0 and the 3/1.5 feed inverter of bit 4 were still charged through three minimum transmission gates and reached 0.9 V at ss_hot. A static feed buffer after the muxes fixed it.
- The pi bench moved S one cycle before the next toggle. With the capture a cycle later than before, a LOAD late in the period was captured after S had moved, and a 16 to 15 update at ss_hot settled on code 0. S now moves just before the next toggle.

## Current referenced to the unit capacitor

The flat current is k*VDD/R, so a capacitor-referenced current (I proportional to C*V*f) should cancel the MIM corner if the step is dC*V/I. We tried it with a new bias cell, capbias, which copies the current of a REF-clocked switched capacitor made of interpolator unit MIMs into the NCAP and PCAP diodes. It leaves the step where it was, because the stage's edge is not set by its starve current. The schematic, the decks and every run are below, and the cell is not used in quadcore.

### What the stage's step follows

For an inverter whose edge is slewed by its bias current, the step is dC*Vtrip/I. With I = Cs*f*(VDD - VREF) and VREF a fixed fraction of VDD, the step becomes (dC/Cs)*(Vtrip/VDD)*T times a constant, so it follows the REF period. What is left:

- An off unit still loads the node through its bottom plate (switch drain, clamp source and their overlaps, which we estimate at 1 to 1.5 fF from the kit's junction and overlap parameters at the drawn widths), so dC = Cmim^2/(Cmim + Cp). A 1 um x 1 um unit is 2.65 fF typical, 3.46 fF high and 1.98 fF low in the kit's sections (the 0.095 um edge term dominates at this size), and dC/Cmim then moves by about +8 % and -10 %.
- Vtrip/VDD of the restorer, which we expect to move by a few percent.
- The carry, which depends on stage 1's input drive and not on the bias.

That ceiling holds only if the step really is dC*V/I. We checked it first with the flat diodes fed by a fixed current (20 uA times VDD/1.8, typical passives) and a scale on that current. The deck is benches/cells/capbias_step.py in its `fixed` mode (codes 0, 1, 15, 16, 30 and 31, each settled as the pi bench reads its table, schematic).

| Point | Current | Mean step, rising, falling | Delay at code 16, rising |
|---|---|---|---|
| tt, 27 C | 0.7 x | 1.134 ps, 1.276 ps | 595.7 ps |
| tt, 27 C | 1 x | 1.083 ps, 1.273 ps | 591.6 ps |
| tt, 27 C | 1.4 x | 1.065 ps, 1.292 ps | 588.6 ps |
| ss, 125 C, 1.71 V | 1 x, 1.4 x | 1.178 and 1.157 ps, 1.399 and 1.399 ps | 733.8 ps, 731.2 ps |
| ff, -40 C, 1.89 V | 1 x, 0.7 x | 0.957 and 0.986 ps, 1.160 and 1.060 ps | 452.0 ps, 457.1 ps |

Doubling the current moves the mean step by -6 % (rising) and +1 % (falling) and the delay by 7 ps of 590 ps, where a current-slewed stage would halve both. A probe of stage 1 at tt (same deck, 8 ns) shows why. The middle node falls from 1.83 to 0.13 V in about 80 ps while the starve nfet's drain (xn1) rises by only 0.09 V, and the starve pfet's drain (xp1) dips by only 0.04 V on the rising edge. The 270 um and 770 um starve devices hang so much drain capacitance on xn and xp that these nodes act as rails during an edge, the switching devices (5.5 um and 11 um) set the edge current, and the starve devices only recharge xn and xp between edges. The step is therefore dC times a switching-device resistance, and a bias current cannot cancel the capacitor.

With the current scaled by the unit MIM's corner and the passives moved (`tracked` mode, an ideal capacitor-referenced current), the step goes as the unit capacitance to a power of about 1.1 to 1.6 (from 1.178 to 1.559 ps rising at ss 125 C, from 0.957 to 0.651 ps at ff -40 C), that is as dC with the current dropping out.

The `fixed` runs are the transistors' own spread at fixed current and capacitance:

| Fixed current, typical passives | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt, mean step rising, falling | 1.058, 1.393 ps | 1.083, 1.273 ps | 1.083, 1.150 ps |
| tt, carry rising, falling | 0.356, 0.547 ps | 0.256, 0.316 ps | 0.234, 0.319 ps |
| ss 1.71 V, mean step rising, falling | 0.897, 1.873 ps | 1.113, 1.649 ps | 1.178, 1.399 ps |
| ss 1.71 V, carry rising, falling | -2.046, 0.882 ps | -1.229, 0.487 ps | -0.715, 0.146 ps |
| ff 1.89 V, mean step rising, falling | 0.957, 1.160 ps | 0.933, 1.027 ps | 1.022, 0.987 ps |
| ff 1.89 V, carry rising, falling | 1.892, 1.927 ps | 0.728, 0.299 ps | 0.610, 0.548 ps |

Even with the capacitor cancelled, the transistors alone spread the mean step by 1.23 (rising) and 1.21 (falling) between ss_hot and ff_cold, and by 1.89 over all nine points (falling, ss -40 C against ff 125 C). The carry alone breaks the rows at fixed current and capacitance. It is 1.93 ps falling at ff -40 C (and the 0 to 1 step 2.12 ps), against 1.44 ps, and it is 0.24 of the mean at tt and negative at ss.

### The capbias cell

xschem/capbias.sch. A 40-unit MIM (the interpolator's 1 um x 1 um unit) is charged to VDD while REF is low and emptied into node x while REF is high, through a non-overlapping NOR and NAND phase pair. A low-threshold pfet pair compares x with VREF = VDD/3 from six equal high-resistance units and steers the sink of x, whose current is copied into the PCAP diode (W=8, L=0.5) and from there into the NCAP diode (W=4, L=0.5), the sizes of cgm_bias's flat diodes. The pair's tail is a copy of the PCAP diode, so the pair carries the output current and splits it evenly only when x equals VREF. The current level therefore integrates the error, and the cell needs no other bias. A weak pull-up and an NCAP sense pull PCAP down at power-up until NCAP rises, which also starts this self-biased loop. The sizes and their reasons are on the schematic.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| REF | in | 125 MHz CMOS reference clock |
| NCAP | out | nfet diode gate, replaces NFLAT at the units |
| PCAP | out | pfet diode gate, replaces PFLAT at the units and at the vbleed mirror |

Figures from benches/cells/capbias_step.py in its `cell` mode (schematic, plain ngspice, one thread, a header of the kit's sections per point with the passives moved as signoff moves them). Each point runs a power-up deck (capbias_settle.sp, capbias from a 10 ns supply ramp with REF from the ramp's end, static starve gates of both units, 1.5 us) and then the step deck (capbias_step.sp), which starts the cell's internal nodes from the power-up run's last 50 ns. REF runs with 100 ps edges behind 300 ohm, in phase with CLKIN.

| Point | x - VREF | Top-plate swing against VDD - VREF | Settled within 1 % (NCAP, PCAP) | Ripple NCAP, PCAP (p-p) | Cell power |
|---|---|---|---|---|---|
| tt, -40 C | +16.6 mV | +0.6 % | 421, 435 ns | 2.0, 78 uV | 143 uW |
| tt, 27 C | +11.9 mV | +1.1 % | 450, 435 ns | 1.4, 59 uV | 147 uW |
| tt, 125 C | +3.5 mV | +1.9 % | 500, 451 ns | 1.0, 47 uV | 152 uW |
| ss, -40 C | +24.8 mV | -1.3 % | 435, 491 ns | 3.1, 108 uV | 159 uW |
| ss, 27 C | +20.2 mV | -0.7 % | 480, 506 ns | 2.0, 78 uV | 163 uW |
| ss, 125 C | +12.1 mV | +0.2 % | 521, 506 ns | 1.4, 61 uV | 169 uW |
| ff, -40 C | +9.9 mV | +1.7 % | 394, 369 ns | 1.2, 51 uV | 127 uW |
| ff, 27 C | +4.7 mV | +2.3 % | 420, 374 ns | 0.9, 40 uV | 130 uW |
| ff, 125 C | -4.1 mV | +3.2 % | 501, 440 ns | 1.3, 33 uV | 136 uW |

The charge per REF period is Cs times the top plate's swing, so the swing column is the current's error against Cs*f*(VDD - VREF), apart from the switches' junctions on the top plate. The top plate falls short of VDD at ss and overshoots it at tt and ff, where the supply switch's gate pushes it up as it turns off. Settling is timed from 0 (the supply ramp ends at 10 ns). The ripple is at the REF rate over the last two REF periods. Node x itself carries 20 to 32 mV of ripple. In the step deck the cell draws 150 to 192 uW, and the unit's edges kick NCAP and PCAP by 5.9 and 3.6 mV peak to peak at tt, 27 C, as they kick the flat diodes.

The step on capbias, one unit loaded as on the pi bench (the I unit's starve gates as a static load, spine load, CLKIN with 30 ps edges behind 300 ohm):

| Point | Mean step, rising, falling | Carry, rising, falling | Span 16 to 31, rising, falling | Delay at code 16, rising |
|---|---|---|---|---|
| tt, -40 C | 1.056, 1.397 ps | 0.337, 0.553 ps | 16.1, 21.5 ps | 575.8 ps |
| tt, 27 C | 1.080, 1.279 ps | 0.226, 0.345 ps | 16.7, 19.8 ps | 591.3 ps |
| tt, 125 C | 1.077, 1.152 ps | 0.210, 0.354 ps | 16.6, 17.7 ps | 606.7 ps |
| ss, -40 C | 0.655, 2.631 ps | -5.849, 1.096 ps | 6.4, 39.8 ps | 732.9 ps |
| ss, 27 C | 1.366, 2.360 ps | -3.450, 0.812 ps | 21.5, 36.4 ps | 740.0 ps |
| ss, 125 C | 1.556, 1.994 ps | -2.277, 0.090 ps | 24.9, 30.8 ps | 742.6 ps |
| ff, -40 C | 0.641, 0.728 ps | 0.916, 0.303 ps | 9.5, 11.1 ps | 447.1 ps |
| ff, 27 C | 0.654, 0.694 ps | 0.731, 0.208 ps | 9.8, 10.7 ps | 467.3 ps |
| ff, 125 C | 0.706, 0.665 ps | 0.556, 0.334 ps | 10.8, 10.2 ps | 518.2 ps |

These agree with the ideal `tracked` runs within 0.010 ps of mean step (except at ss -40 C rising, 0.655 against 0.623 ps, where the rising table is out of order above code 16) and with the pi bench on cgm_bias (1.10 and 1.29 ps at tt, 1.62 and 1.96 ps at ss_hot, 0.61 and 0.73 ps at ff_cold). The ratio of the ss_hot to the ff_cold mean step is 2.43 rising and 2.74 falling, against the 1.8 that pi_step_max and pi_span_side allow together. Among the codes run, the steps at ss_hot reach 2.15 ps (falling, 0 to 1), the span above code 16 at ff_cold is 9.5 ps, and the carry is 0.21, -1.46 and 1.43 of the mean rising step at tt, ss_hot and ff_cold. The unit's power is unchanged (7.18 mW at tt).

The unit on capbias was run as a design deck only. The nine points of the `cell` mode took 288 CPU s together (user and system, power-up and step runs), about 32 s a point, and one point of the `fixed` mode took 24 s.

### Verdict

A capacitor-referenced current cannot meet pi_step_max, pi_span_side or pi_step_uniform_low with the present stage. The step does not follow the bias current, so no bias can take out the MIM corner. The stage would first have to be slewed by its bias current, for example with the switching devices at the rails and narrower starve devices between them and the middle node, so that no large drain node holds a rail during the edge (not simulated). Its delay would then grow, and the carry would still need its own repair. On such a stage the estimates above leave about +8 % and -10 % from the MIM and a few percent from Vtrip, and this cell would then be worth taking into quadcore. It would need a REF input on quadcore, NCAP and PCAP in place of NFLAT and PFLAT at both units and the vbleed mirrors, 127 to 169 uW, and about 1,700 um2 (our estimate from the device areas with the kit's spacings, not drawn). The units' bias would be valid about 0.5 us after REF starts.

### Failures met with capbias

- The first cell was clocked by the 2 GHz lane clock with 8 units and x at VDD/3. The 1 um nfet switch had about 0.35 V of overdrive with its source at x, so the capacitor's top plate only swung between 1.37 and 1.83 V, and the standard-threshold pfet pair left the tail 0.15 V, which held x 51 mV below VREF at tt.
- With x at VDD/6 and 4 um and 2 um switches at 2 GHz, the top plate swung fully, but the switches' junction, overlap and channel charge added to the 21 fF of MIM about as much again (our estimate from the sink current), so the current no longer followed the MIM. x sat 105 mV above VREF at tt and the cell drew 566 uW. We moved to REF, where small switches (0.84 um and 1.5 um) and 40 units keep the parasitic charge to a few percent.
- On REF with x at VDD/6 and a standard-threshold pair, x sat 253 mV above VREF at ss -40 C (tail crushed against VDD) and 109 mV below at ff 125 C. A low-threshold pair at the same level went into triode at ff 125 C (tail at 0.71 V, drains at 0.62 to 0.69 V) and x fell to 0.07 V. With VREF at VDD/3 and the low-threshold pair in weak inversion (the present cell), x lies within 51 mV of VREF at ss -40 C and within 119 mV at ff 125 C.
- With the pair's tail taken from NBIAS (2 uA), the loop's finite gain left x between 119 mV below and 51 mV above VREF (-4.5 to +9.4 % of the current), because NBIAS does not follow the capacitor. A first tail from PCAP at a tenth of its width (0.8 um) left x 35 to 76 mV below VREF, from the narrow device's own threshold. The tail is now a full copy of the PCAP diode, with the diodes and sinks made of equal 1/1 units.
- With a 0.84 um supply switch the top plate stopped 24 mV short of VDD at ss -40 C (about 1 ns of time constant with the slow pfet), 4.4 % of its swing. The 2 um switch brings it within 1.3 %, at the cost of the overshoot at ff (+3.2 % at 125 C).
- The MIM instance passes its count as m and MF only, so the kit's mismatch would see one unit in a mismatch run.
