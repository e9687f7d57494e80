# phaseinterp

The unit is five current-starved inverter pairs in cascade, after the phase interpolator of *Design of an Integrated Fractional Frequency Divider Circuit* (sections 4.5 and 4.5.2), with switched loads in place of interpolation. The first inverter of each pair is starved from the flat reference, and its output (the middle node) carries 16 identical units. A unit is a 1 um x 1 um cap_mim_m3_1 (about 2.6 fF) whose bottom plate is grounded by an nfet switch (W=1.5) when the unit is on. When the unit is off, a minimum nfet clamp (W=0.42, L=0.15) between the bottom plate and the middle node holds the plate at the middle node's level during the low phase. Stage 1 switches 16 of its units with bit 4 and stage 5 switches one with bit 0. The other units of each stage are dummies held off, with the switch gate at VSS and the clamp gate at vbleed, so every middle node carries the same load at code 0 and a unit is meant to weigh the same in every stage.

The units of one bit share one bottom-plate net, one switch and one clamp, so the schematic draws them as one element each with mult = 2^k (CUk, MUk, MTk), and the dummies of a stage as a second set with mult = 16 - 2^k (CDk, MDk, MEk). The MIM instance passes its count as mult as well as m, because the kit scales the MIM's mismatch with mult and the symbol alone would pass only m. The layout draws separate unit capacitors on the shared net, and the merged extraction writes them back with m (layout note). The benches keep the schematic, because the drawn unit's code path takes no word (Code path with the drawn wiring).

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| CLKIN | in | 2 GHz CMOS clock from cml2cmos |
| S4 S3 S2 S1 S0 | in | code, static CMOS levels, set before LOAD toggles |
| LOAD | in | toggle to take the code |
| CLKOUT | out | lane clock spine (200 fF plus a clkbuf_8 input) |
| NFLAT, PFLAT | in | flat bias gates, mirrored at 5 uA/um (nfet) and 2.5 uA/um (pfet) at L=0.5 |

## Sizing

- The starve devices set the step. The nfet (W=270, L=0.5) carries 1.35 mA and the pfet (W=770, L=0.5) 1.9 mA. The pfet gets more current because the pull-up of the middle node was the slower side, and the falling step is still about 17 % larger than the rising one at tt.
- The series switching devices are small (nfet 5.5, pfet 11) and the restorer is strong (8/4), so the next stage sees a sharp input edge. With series devices of 10/20 and a 5/2.5 restorer, the restorer edges were 100 to 150 ps long and set the stage delay, and the rising delay was 75 ps longer than the falling one (CLKOUT at 35 % duty cycle). The output driver starts with an inverter of a stage input's size, so stage 5 sees the same load as the others, and drives the spine with a 20/10 inverter.
- The inverter that drives stage 1 (6/3) sets the 15 to 16 carry. A 3/1.5 inverter made the carry right at tt but not over the corners (-3.4 ps at ss_hot and 1.5 ps at ff_cold). The 6/3 inverter halves that spread but makes the carry small at tt (0.35 ps rising), and the falling delay is 14 ps longer than the rising one at code 16.
- The clamp gate of an off unit sits at vbleed, the gate of a diode-connected minimum nfet fed with 2.5 uA from PFLAT (a 1/0.5 pfet), about one threshold above VSS. The clamp then conducts only while both its ends are near VSS, so it pulls the plate to 0 V in every low phase and stays off during the edges. The select-bar inverter that drives the clamps of a stage has its pfet source on vbleed. A 10 um x 10 um MIM (about 200 fF) holds vbleed within 40 mV (0.74 to 0.81 V at tt). Without it the kicks of the clamp gates moved vbleed between 0.39 and 0.93 V every cycle.
- Each middle node carries a clock tap and its inverter for that stage's latches: 4/2 and 4/2 in stages 3 to 5, 4/2 and 8/4 in stage 2, and 8/4 and 12/6 in stage 1, whose latches carry the whole word. The larger tap on mid1 also lowers the weight of a stage 1 unit (carry 1.5 ps with a 4/2 tap, 0.65 ps with 8/4, at tt with the 3/1.5 input inverter). Each middle node also carries a 3 fF wire estimate.
- The select and capture-enable muxes are 1/2 transmission gates with 6/3 drivers on msel and cen, and the forwarding inverters and latches are 2/1 and 1/2. The stage 1 and stage 2 paths are larger (q0_4 8/4 into a 4/8 latch, h1_3 4/2 into a 2/4 latch). The select drivers scale with their switches (8/8 on the 16 switches of stage 1, then 6/3, 3/1.5, 1.68/0.84 and 1/0.5). The stage 1 driver's nfet is as large as its pfet so that sel1 falls early, because its input rises late through the latch pfet. With minimum muxes bits 2 and 0 were lost at ss -40 C whenever bit 4 was clear, because d2 charged through two minimum gates while cen_b still held the hold gate on.

## Coherent update

Every select changes while its own middle node is low, after a rising CLKIN edge has passed the stage and before the following falling edge reaches it. A rising output edge then sees the old code in every stage and the next falling output edge the new code in every stage. The loads are changed in the low phase because both connections of the bottom plate (the switch to VSS and the clamp to the middle node) hold it near 0 V there, so a change moves almost no charge.

- LOAD passes four TSPC flip-flops (ld1 to ld4) clocked by ckf, which is taken from the stage 1 input through two inverters and rises just after mid1 falls. msel = ld2 XOR ld4 is two cycles long and switches the select mux of every bit (d1) from the held word to S, so the mux output has a whole cycle to settle.
- cen is ld2 XOR ld3 registered on ckf by a fifth TSPC flip-flop, so it comes one clock-to-output after ckf (within 150 ps at ss_hot) and lasts for the second cycle of msel only. It switches a second mux per bit (d2) from the held word to d1, so L0 takes all five bits at the end of that cycle and none at the end of the first, even where d1 is still moving. d2 drives L0 through a static feed buffer (one or two inverters), so L0 and its feed inverter are charged from the supply and not through three transmission gates in series.
- The capture register is a master-slave pair of dynamic latches per bit, with L0 open while mid1 is high and L1 while mid1 is low. The held word is sel1 for bit 4, q0 (the L0 output after its feed inverter) for bits 3 and 1, and the L1 output after one inverter for bits 2 and 0. The register is refreshed every cycle and powers up with some code that stays until LOAD first toggles.
- Stages 2 to 5 take the word through transmission-gate latches that are open while their own middle node is low. Each latch forwards the inverted bit, and each bit reaches its stage inverted so that the latch node drives the select inverter directly. Bits 3 and 1 have one feed inverter and no inverter between L1 and the stage 2 latch, which shortens that hop.

Because a latch is open for the whole low phase, a hop only has to fit inside the half period after the edge and not inside one stage delay, so the forwarding is not edge-triggered. A toggle of LOAD reaches the selects three to four cycles later, so S must hold for four cycles after LOAD toggles (at ss_hot, until about 350 ps after the fourth rising CLKIN edge). The logic holds the code far longer than that.

## Results

The pi bench (`signoff sim signoff/easyquad.toml pi --corner C -j 1`, schematic) biases the unit from cgm_bias, as quadcore does, with the I unit's flat gates as a static load. CLKIN has 30 ps edges behind 300 ohm, S and LOAD 50 ps edges behind 1 kohm, and CLKOUT drives the spine (200 fF and the kit's clkbuf_8). The bench prints the 32-code table of both edges in its log. Rising and falling refer to the CLKOUT edge. The CPU times were taken with the three corners in parallel and five to seven of the machine's eight cores busy. The run before the last mux change, the same deck to within eight gate sizes, took 434, 406 and 447 s under a heavier load, so the times carry a spread of about 30 %. The budget is 7 minutes (420 s) a point, so the bench is close to it.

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

The unit weights (the rising delay of code 2^k over 2^k units) show where the carry comes from. Stages 5 to 2 agree within 3 % at tt and 10 % at the other corners, and stage 1 does not:

| Unit weight, stage 5, 4, 3, 2, 1 | tt | ss_hot | ff_cold |
|---|---|---|---|
| 3/1.5 input inverter (bench, earlier run) | 1.14, 1.16, 1.14, 1.14, 1.10 ps | 1.54, 1.64, 1.70, 1.71, 1.44 ps | 0.59, 0.60, 0.60, 0.60, 0.67 ps |
| 6/3 input inverter (bench, final) | 1.10, 1.13, 1.13, 1.11, 1.08 ps | 1.77, 1.77, 1.76, 1.73, 1.52 ps | 0.58, 0.60, 0.62, 0.62, 0.61 ps |

## Open problems

- R1 misses at ss_hot by four edges (0.57 ps beyond the window). They are the first falling edge after a 16 to 15 update with LOAD at 8 to 11 sixteenths of the period, 1.0 to 1.5 ps later than code 16 (the window allows 0.97 ps), and sel1 falls there while mid1 starts to rise. Stage 1's select latch opens through ckb1 about 100 ps after mid1 falls at ss_hot, and sel1 falls through the latch pfet. An earlier clock for that pfet made the edge later (attempts 19 and 20), so the late edge is not simply a late select. The settling of the 16 bottom plates through the weak clamps after the switches turn off is the next thing to look at.
- The carry does not follow the other steps over the corners (0.35 ps at tt, -2.03 ps at ss_hot, 0.60 ps at ff_cold, rising). Stage 1's input comes from an inverter and the others' from a loaded stage, and the two scale differently. Every corner misses the 0.75 lower bound on a step over the mean step (0.32, -1.26, 0.61).
- The step grows with the MIM and high-resistance corners together. The mean rising step is 0.61 ps at ff_cold and 1.62 ps at ss_hot, so the largest step at ss_hot (2.14 ps, falling) misses 1.44 ps and the span above code 16 at ff_cold (9.1 ps) misses 12 ps. A current referenced to the unit MIM does not cancel this, because the step hardly follows the bias current (Current referenced to the unit capacitor).
- At the ss -40 C crossing (`--at temp=-40`, 330 CPU s) every bit is taken, but the rising table is not monotonic above code 16. Code 16 is 5.7 ps below code 15 and codes 16 to 31 span only 10.2 ps, while codes 0 to 15 rise from 724.2 to 745.8 ps and the falling table rises from 756.2 to 838.6 ps in steps of 2.0 to 2.9 ps. With stage 1 loaded the later stages' rising steps shrink, which we have not explained. That run puts 326 edges outside the R1 window (worst 41.5 ps, against a table that is itself out of order).
- One unit with its driver draws 7.16 mW at tt, over the 6 mW budget. The first cut drew 6.21 mW, and the two added flip-flops, the muxes and buffers, the larger forwarding path and the stronger input inverter added about 0.95 mW. The drawn unit's clock nets carry 354 fF of wiring switched every cycle, about 2.3 mW more.
- The falling delay is 14 ps longer than the rising one at tt, so CLKOUT has about 47 % duty cycle. The detector averages both edges, so the quadrature does not depend on it, but the duty cycle of the lane clock does.

## Attempts on R1 and the carry

Each step was run on a design deck (a `probe` deck of one unit on cgm_bias with the updates of the bench) or on the pi bench, as named, and adds to the one before unless it says otherwise.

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

The stage 1 input inverter was chosen from these design deck runs:

| Rising carry | 2/1 | 3/1.5 | 6/3 | 12/6 |
|---|---|---|---|---|
| tt | 0.32 ps | 0.63 ps | 0.34 ps | 0.30 ps |
| ss_hot | -5.1 ps | -3.8 ps | -2.2 ps | -2.2 ps |
| ff_cold | 1.9 ps | 1.45 ps | 0.56 ps | 0.37 ps |

## Current referenced to the unit capacitor

The flat current is k*VDD/R, so a capacitor-referenced current (I proportional to C*V*f) should cancel the MIM corner if the step is dC*V/I. We tried this with a new bias cell, capbias, which copies the current of a REF-clocked switched capacitor made of interpolator unit MIMs into the NCAP and PCAP diodes. It leaves the step where it was, because the stage's edge is not set by its starve current, and it is not used in quadcore. For a stage slewed by its bias current the step is dC*Vtrip/I, and with I = Cs*f*(VDD - VREF) and VREF a fixed fraction of VDD it becomes (dC/Cs)*(Vtrip/VDD)*T times a constant, which follows the REF period. Three terms would be left. An off unit still loads the node through its bottom plate (switch drain, clamp source and their overlaps, 1 to 1.5 fF by our estimate from the kit's junction and overlap parameters at the drawn widths), so dC = Cmim^2/(Cmim + Cp). A unit is 2.65 fF typical, 3.46 fF high and 1.98 fF low in the kit's sections (the 0.095 um edge term dominates at this size), and dC/Cmim then moves by about +8 % and -10 %. Vtrip/VDD of the restorer should move by a few percent. The carry depends on stage 1's input drive and not on the bias.

We first checked whether the step is dC*V/I at all, with the flat diodes fed by a fixed current (20 uA times VDD/1.8, typical passives) and a scale on that current. This is the `fixed` mode of benches/cells/capbias_step.py (codes 0, 1, 15, 16, 30 and 31, each settled as the pi bench reads its table, schematic):

| Fixed current, typical passives | Mean step, rising, falling | Carry, rising, falling | Other scales, mean step rising, falling | Delay at code 16, rising |
|---|---|---|---|---|
| tt, -40 C | 1.058, 1.393 ps | 0.356, 0.547 ps | | |
| tt, 27 C | 1.083, 1.273 ps | 0.256, 0.316 ps | 0.7 x 1.134, 1.276 ps; 1.4 x 1.065, 1.292 ps | 591.6 ps (0.7 x 595.7 ps, 1.4 x 588.6 ps) |
| tt, 125 C | 1.083, 1.150 ps | 0.234, 0.319 ps | | |
| ss 1.71 V, -40 C | 0.897, 1.873 ps | -2.046, 0.882 ps | | |
| ss 1.71 V, 27 C | 1.113, 1.649 ps | -1.229, 0.487 ps | | |
| ss 1.71 V, 125 C | 1.178, 1.399 ps | -0.715, 0.146 ps | 1.4 x 1.157, 1.399 ps | 733.8 ps (1.4 x 731.2 ps) |
| ff 1.89 V, -40 C | 0.957, 1.160 ps | 1.892, 1.927 ps | 0.7 x 0.986, 1.060 ps | 452.0 ps (0.7 x 457.1 ps) |
| ff 1.89 V, 27 C | 0.933, 1.027 ps | 0.728, 0.299 ps | | |
| ff 1.89 V, 125 C | 1.022, 0.987 ps | 0.610, 0.548 ps | | |

Doubling the current moves the mean step by -6 % (rising) and +1 % (falling) and the delay by 7 ps of 590 ps, where a current-slewed stage would halve both. A probe of stage 1 at tt (same deck, 8 ns) shows why. The middle node falls from 1.83 to 0.13 V in about 80 ps while the starve nfet's drain (xn1) rises by only 0.09 V, and the starve pfet's drain (xp1) dips by only 0.04 V on the rising edge. The 270 um and 770 um starve devices hang so much drain capacitance on xn and xp that these nodes act as rails during an edge. The switching devices (5.5 um and 11 um) set the edge current, and the starve devices only recharge xn and xp between edges. The step is therefore dC times a switching-device resistance. With the current scaled by the unit MIM's corner and the passives moved (`tracked` mode, an ideal capacitor-referenced current), the step goes as the unit capacitance to a power of about 1.1 to 1.6 (from 1.178 to 1.559 ps rising at ss 125 C, from 0.957 to 0.651 ps at ff -40 C), that is as dC with the current dropping out. Even with the capacitor cancelled, the transistors alone spread the mean step by 1.23 (rising) and 1.21 (falling) between ss_hot and ff_cold, and by 1.89 over all nine points (falling, ss -40 C against ff 125 C). The carry alone breaks the rows. It is 1.93 ps falling at ff -40 C (and the 0 to 1 step 2.12 ps), against 1.44 ps, and it is 0.24 of the mean at tt and negative at ss.

In xschem/capbias.sch a 40-unit MIM (the interpolator's 1 um x 1 um unit) is charged to VDD while REF is low and emptied into node x while REF is high, through a non-overlapping NOR and NAND phase pair. A low-threshold pfet pair compares x with VREF = VDD/3 from six equal high-resistance units and steers the sink of x, whose current is copied into the PCAP diode (W=8, L=0.5) and from there into the NCAP diode (W=4, L=0.5), the sizes of cgm_bias's flat diodes. The pair's tail is a copy of the PCAP diode, so the pair carries the output current and splits it evenly only when x equals VREF. The current level therefore integrates the error, and the cell needs no other bias. A weak pull-up and an NCAP sense pull PCAP down at power-up until NCAP rises, which also starts the self-biased loop. The sizes and their reasons are on the schematic.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| REF | in | 125 MHz CMOS reference clock |
| NCAP | out | nfet diode gate, replaces NFLAT at the units |
| PCAP | out | pfet diode gate, replaces PFLAT at the units and at the vbleed mirror |

The `cell` mode of the same script (schematic, plain ngspice, one thread, a header of the kit's sections per point with the passives moved as signoff moves them) runs two decks per point. The power-up deck (capbias_settle.sp) starts capbias from a 10 ns supply ramp with REF from the ramp's end and the starve gates of both units as a static load, for 1.5 us. The step deck (capbias_step.sp) starts the cell's internal nodes from the power-up run's last 50 ns and loads one unit as on the pi bench (the I unit's starve gates as a static load, spine load, CLKIN with 30 ps edges behind 300 ohm). REF has 100 ps edges behind 300 ohm, in phase with CLKIN. The cell columns are from the power-up deck. The charge per REF period is Cs times the top plate's swing, so the swing column is the current's error against Cs*f*(VDD - VREF), apart from the switches' junctions on the top plate. The top plate falls short of VDD at ss and overshoots it at tt and ff, where the supply switch's gate pushes it up as it turns off. Settling is timed from 0 (the supply ramp ends at 10 ns), and the ripple is at the REF rate over the last two REF periods. Node x itself carries 20 to 32 mV of ripple. In the step deck the cell draws 150 to 192 uW, and the unit's edges kick NCAP and PCAP by 5.9 and 3.6 mV peak to peak at tt, 27 C, as they kick the flat diodes.

| Point | x - VREF | Top-plate swing against VDD - VREF | Settled within 1 % (NCAP, PCAP) | Ripple NCAP, PCAP (p-p) | Cell power | Mean step, rising, falling | Carry, rising, falling | Span 16 to 31, rising, falling | Delay at code 16, rising |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | +16.6 mV | +0.6 % | 421, 435 ns | 2.0, 78 uV | 143 uW | 1.056, 1.397 ps | 0.337, 0.553 ps | 16.1, 21.5 ps | 575.8 ps |
| tt, 27 C | +11.9 mV | +1.1 % | 450, 435 ns | 1.4, 59 uV | 147 uW | 1.080, 1.279 ps | 0.226, 0.345 ps | 16.7, 19.8 ps | 591.3 ps |
| tt, 125 C | +3.5 mV | +1.9 % | 500, 451 ns | 1.0, 47 uV | 152 uW | 1.077, 1.152 ps | 0.210, 0.354 ps | 16.6, 17.7 ps | 606.7 ps |
| ss, -40 C | +24.8 mV | -1.3 % | 435, 491 ns | 3.1, 108 uV | 159 uW | 0.655, 2.631 ps | -5.849, 1.096 ps | 6.4, 39.8 ps | 732.9 ps |
| ss, 27 C | +20.2 mV | -0.7 % | 480, 506 ns | 2.0, 78 uV | 163 uW | 1.366, 2.360 ps | -3.450, 0.812 ps | 21.5, 36.4 ps | 740.0 ps |
| ss, 125 C | +12.1 mV | +0.2 % | 521, 506 ns | 1.4, 61 uV | 169 uW | 1.556, 1.994 ps | -2.277, 0.090 ps | 24.9, 30.8 ps | 742.6 ps |
| ff, -40 C | +9.9 mV | +1.7 % | 394, 369 ns | 1.2, 51 uV | 127 uW | 0.641, 0.728 ps | 0.916, 0.303 ps | 9.5, 11.1 ps | 447.1 ps |
| ff, 27 C | +4.7 mV | +2.3 % | 420, 374 ns | 0.9, 40 uV | 130 uW | 0.654, 0.694 ps | 0.731, 0.208 ps | 9.8, 10.7 ps | 467.3 ps |
| ff, 125 C | -4.1 mV | +3.2 % | 501, 440 ns | 1.3, 33 uV | 136 uW | 0.706, 0.665 ps | 0.556, 0.334 ps | 10.8, 10.2 ps | 518.2 ps |

The steps on capbias agree with the ideal `tracked` runs within 0.010 ps of mean step (except at ss -40 C rising, 0.655 against 0.623 ps, where the rising table is out of order above code 16) and with the pi bench on cgm_bias. The ratio of the ss_hot to the ff_cold mean step is 2.43 rising and 2.74 falling, against the 1.8 that pi_step_max and pi_span_side allow together. Among the codes run, the steps at ss_hot reach 2.15 ps (falling, 0 to 1), the span above code 16 at ff_cold is 9.5 ps, and the carry is 0.21, -1.46 and 1.43 of the mean rising step at tt, ss_hot and ff_cold. The unit's power is unchanged (7.18 mW at tt). The unit on capbias was run as a design deck only. The nine points of the `cell` mode took 288 CPU s together (user and system, power-up and step runs), about 32 s a point, and one point of the `fixed` mode took 24 s.

A capacitor-referenced current therefore cannot meet pi_step_max, pi_span_side or pi_step_uniform_low with the present stage. The stage would first have to be slewed by its bias current, for example with the switching devices at the rails and narrower starve devices between them and the middle node, so that no large drain node holds a rail during the edge (not simulated). Its delay would then grow, and the carry would still need its own repair. On such a stage the estimates above leave about +8 % and -10 % from the MIM and a few percent from Vtrip, and capbias would be worth taking into quadcore. It would need a REF input on quadcore, NCAP and PCAP in place of NFLAT and PFLAT at both units and the vbleed mirrors, 127 to 169 uW, and about 1,700 um2 (our estimate from the device areas with the kit's spacings, not drawn). The units' bias would be valid about 0.5 us after REF starts.

### Failures met with capbias

- Clocked by the 2 GHz lane clock with 8 units and x at VDD/3, the top plate swung only between 1.37 and 1.83 V, because the 1 um nfet switch had about 0.35 V of overdrive with its source at x. The standard-threshold pair left the tail 0.15 V, which held x 51 mV below VREF at tt.
- With x at VDD/6 and 4 um and 2 um switches at 2 GHz, the switches' junction, overlap and channel charge added about as much again to the 21 fF of MIM (our estimate from the sink current). x sat 105 mV above VREF at tt and the cell drew 566 uW. On REF, small switches (0.84 um and 1.5 um) and 40 units keep the parasitic charge to a few percent.
- On REF with x at VDD/6, a standard-threshold pair left x 253 mV above VREF at ss -40 C (tail crushed against VDD) and 109 mV below at ff 125 C. A low-threshold pair at that level went into triode at ff 125 C (tail at 0.71 V, drains at 0.62 to 0.69 V) and x fell to 0.07 V. With VREF at VDD/3 and the low-threshold pair in weak inversion, x lies within 51 mV of VREF at ss -40 C and within 119 mV at ff 125 C.
- With the tail taken from NBIAS (2 uA), the loop's finite gain left x between 119 mV below and 51 mV above VREF (-4.5 to +9.4 % of the current), because NBIAS does not follow the capacitor. A tail from PCAP at a tenth of its width (0.8 um) left x 35 to 76 mV below VREF from the narrow device's own threshold. The tail is now a full copy of the PCAP diode, with the diodes and sinks made of equal 1/1 units.
- A 0.84 um supply switch stopped the top plate 24 mV short of VDD at ss -40 C (about 1 ns of time constant with the slow pfet), 4.4 % of its swing. The 2 um switch brings it within 1.3 %, at the cost of the overshoot at ff (+3.2 % at 125 C).
- The MIM instance passes its count as m and MF only, so the kit's mismatch would see one unit in a mismatch run.

## Code path with the drawn wiring

The drawn unit carries 10 to 120 fF of wiring on most nets of its code path, where the schematic has none (table in the layout note). We sized the code path for that wiring in two ways, and neither gave a unit whose selects move inside the low phase of their stages, so xschem/phaseinterp.sch and the drawing are unchanged. In the first, the extraction's figure for every code path net of 10 fF or more (83 nets, the capacitance to every other net summed) went on the schematic netlist as a capacitor to VSS, and devices were widened in that netlist by a rule of 1 um of nfet per N fF of wiring and gate load on each driver's output, the transmission gates included and the clock taps left alone unless stated. In the second, the sizes went into the schematic, which was drawn and extracted again (`make layout`, 90 CPU s) and simulated from its merged extraction. Extraction trial 1 is the 1 um per 8 fF sizing capped at 4 times, with ckf_b 3 times and the taps unchanged, and the later extraction trials add to it. Every trial in the table was run on the design deck (benches/cells/phaseinterp_tb.sp, ideal flat bias, tt, 37 to 50 CPU s). The current is that of the unit's own supply, where the schematic draws 3.96 mA.

| Trial | Result | Current |
|---|---|---|
| Estimates, no change | cen stays below 0.03 V and the selects keep their power-up word, as on the extraction (cen 0.58 V, 6.03 mA) | 4.47 mA |
| Estimates, ckf inverters 3 and 3.3 times, the toggled XOR and its inverters 3 times, the enable synchroniser 2 times, cen_b 1.33 times | cen swings, but toggled peaks at 1.54 V and a1_4 at 0.54 V, and no bit follows the table | 5.41 mA |
| Estimates, 1 um per 15 fF, at most 4 times, ckf_b 3 times | bit 4 follows the table, but sel1 moves 296 to 348 ps after mid1 falls, after mid1 has risen again; bits 3 to 0 are late or wrong | 6.14 mA |
| Estimates, as above with clock taps, clock inverters and the stage 1 select driver 2 times | sel1 moves 249 to 260 ps after mid1 falls, bit 3 is a slot late, bits 2 to 0 are wrong | 6.76 mA |
| Estimates, 1 um per 8 fF, at most 6 times, taps as above | bit 1 follows the table, but sel4 moves 383 to 478 ps after mid4 falls; bits 4, 3, 2 and 0 are wrong | 7.63 mA |
| Estimates, 1 um per 5 fF, at most 10 times, taps as above | ck1 and ck2 reach only 1.43 and 1.45 V under the latch gates; the selects move 177 to 374 ps after their middle nodes fall | 10.58 mA |
| Estimates, 1 um per 8 fF with half of the extracted wiring | bits 4 to 1 follow the table, with selects 223 to 285 ps after their middle nodes fall; bit 0 is wrong | 7.13 mA |
| Extraction 1 | every slot after the first capture ends on its code, and 43 output edges come without a gap; the selects move up to 471 ps after their middle nodes fall, and ck1 and ck2 peak at 1.68 and 1.65 V | 8.54 mA |
| Extraction 2: taps 16/8 (stage 1) and 8/4, clock inverters as large, latch gates at most 2/4 | 30 of 45 output edges | 7.72 mA |
| Extraction 3: skewed taps in stage 1 as well (20/4 and an 8/12 clock inverter) | the window of the L0 latches, which open on the other phase of ck1 and ckb1, is shortened and no bit is taken | |
| Extraction 4: taps of stages 2 to 5 at 10/2 with 4/6 clock inverters, so that ck rises early on a falling middle node, latch gates 3/3 | the selects move 209 to 437 ps after their middle nodes fall; 39 of 45 output edges | 7.95 mA |
| Extraction 5: forwarding inverters 6/3 to 12/6, latch gates 4/4, stage 1 tap 20/8 with a 10/10 clock inverter | 32 of 45 output edges | 7.85 mA |

The pi bench on these extractions (`signoff sim` with a copy of the configuration that has a layout key for phaseinterp) gives no figures. Extraction 1 passes 665 of 668 edges at tt, but the output period departs from 500 ps by 20 to 75 ps at 137 places, at code changes as well as at updates, and one edge is lost at 253 ns, so the bench stops with "delays spread over 589.7 ps" (369 CPU s). At ss_hot it passes only 306 of 668 edges (304 CPU s), and extraction 5 passes 531 of 668 at tt (405 CPU s). The present drawing, whose code path never takes a word, passes 659 of 668 edges at ss_hot, and the code does not move its delay (347 CPU s). The design deck at ss_hot gives 40 of 45 output edges on the present drawing and 25 on extraction 1.

- The extracted stages are about twice as slow as the schematic's. A middle node falls 127 to 155 ps after the one before it at tt (75 to 77 ps in the schematic) and 151 to 199 ps at ss_hot, so mid5 falls 560 ps after mid1 at tt, more than a period, and a forwarding hop may take up to one stage delay.
- Sizing cannot meet the part of each stage after its middle node falls. The tap, clock inverter, latch and select driver together must end inside a low phase of 250 to 310 ps. In extraction 4 at tt, stage 1 takes 97 ps to ck1 (77 fF of wiring and about 95 fF of gates on a 16/8 tap), 49 ps to ckb1, 26 ps through the latch and 82 ps through the select driver into 83 fF of wiring and the 16 switches, 254 ps in all. Stage 5 takes 49 ps to ck5 and 18 ps to ckb5, its data arrives 34 ps later, and the latch and the select driver take 36 and 102 ps. Larger taps on the middle nodes lose output edges (extractions 2, 4 and 5).
- The drawn core passes every edge at a fixed code. With the latch nodes of the present extraction held by sources in a copy of the design deck, every output edge comes at code 0 and code 31 at tt and ss_hot, and code 31 is 20.2 ps (rising) and 51.5 ps (falling) later than code 0 at tt, and 36.8 and 46.8 ps at ss_hot.
- The stage nets share the channel with the code path. In the present extraction in1 carries 47.4 fF to code path nets (19.7 fF to h1_2 alone), in2 and in3 about 11 fF each and mid1 10.5 fF, and in3 has 9.4 fF to sel2. In extraction 1 at ss_hot the high time of mid1 varies from 210 to 270 ps and that of mid3 falls to 91 ps, where the present drawing holds 249 to 265 ps. With its 214 capacitors between stage nets and code path nets moved to ground in a copy of the netlist, the high times at ss_hot hold 245 to 265 ps, so the sharper edges of the sized code path disturb the starved stages through this coupling. In that copy the code path takes no word at ss_hot (ck1 peaks at 1.46 V), and at tt its selects are as late as before.
- The clock nets alone (ckf, ckf_b, ck1 to ck5, ckb1 to ckb5 and in1) carry 354 fF of wiring that switches every cycle, about 2.3 mW at 2 GHz and 1.8 V, and the sized code path draws 8.54 mA in the design deck against 3.96 mA for the schematic. The drawn unit cannot meet the 6 mW power row while its clocks are this long.
- The next drawing must place each stage's latches, select driver and switches together with short clocks, with no code path track beside a stage net. ck1 and sel1 now cross the capture register and the hold muxes, and the middle nodes carry 47 to 52 fF. A placement rule that puts each forwarding inverter with the latch that drives it (a device whose gate is a latch node goes to that latch's stage) brought a2_3 from 45.0 to 14.4 fF and a4_1 from 34.1 to 16.9 fF with the present sizes and passed DRC and LVS (`signoff run signoff/quadcore.toml -j 1`, 4.4 CPU minutes). It was not kept, because the cell grew to 61,523 um2 and 5,870 fF of wiring (quadcore 342,547 um2).

## First cut, ideal bias

The first cut had a one-cycle take and ran on the emulated flat bias, with CLKIN and the spine as on the present bench (pi bench, schematic). The floating-plate schematic had no clamp, and its design deck carry (phaseinterp_tb.sp) was 1.39 ps against 1.60 ps with the clamp. The clamped rows at ss_hot and ff_cold are the merged schematic with KLU. Figures are rising unless stated. At ss_hot bits 4 and 0 were never taken, so those rows describe a broken code path rather than the stage.

| Run | Delay at code 16 | Mean step, rising, falling | Smallest, largest step | Span | R1 edges outside, worst excess | Power |
|---|---|---|---|---|---|---|
| Floating plate, tt | 583.5 ps | 1.21 ps, 1.30 ps | 0.82 ps (7 to 8), 1.49 ps (15 to 16) | 37.5 ps | 688 (96 updates), 1.46 ps | 6.0 mW |
| Clamped, tt | 604.9 ps | 1.15 ps, 1.26 ps | 1.05 ps (0 to 1), 1.65 ps (15 to 16); falling 0.53 ps (15 to 16), 1.44 ps (16 to 17) | 35.6 ps | 66 (96 updates), 2.85 ps | 6.21 mW |
| Clamped, ss_hot | 732.3 ps | 0.76 ps | -24.1 ps, 3.71 ps | 23.6 ps | 864, 15.7 ps | 5.69 mW |
| Clamped, ff_cold | 457.6 ps | 0.66 ps | 0.50 ps, 1.89 ps (15 to 16) | 20.5 ps | 2, 0.0003 ps | 6.62 mW |

The first cut was also run on separate units, on merged units with the default solver, and on merged units with `.options klu` as committed, one after another with other simulations beside them, so the CPU times carry some spread. The edge records were read with the bench's own code. The merged netlist has 256 device instances against 469 (the same 469 counted with mult), and the merge is exact. At tt every figure the bench prints is the same to its last digit in all three runs, and after the wires got their net names back a last run of the merged schematic with KLU gave the same edges again, in 184 s at tt and 168 s at ss_hot. The ss_hot difference with KLU comes from the power-up word (see the failures below).

| Figure | tt | ss_hot |
|---|---|---|
| Merged against separate, default solver: largest difference of any edge | 3.1e-6 ps | 2.1e-9 ps |
| Merged with KLU against separate: largest difference of a code's delay | 3.0e-6 ps | 1.50 ps (code 0) |
| Bench CPU time, separate units, merged units, merged units with KLU | 347 s, 215 s, 200 s | 337 s, 203 s, 174 s and 166 s (two runs) |

## Failures met on the way

- The first registers were clocked from the stage output through two inverters, so the load changed 250 to 300 ps after the middle node edge, on the next edge. The clock tap was moved to the middle node.
- With flip-flops in stages 2 to 5 the hop (clock to Q plus setup, about 120 ps) exceeded the stage delay (about 95 ps), and stage 2 took the word one cycle after stage 1. Latches that open after the edge replaced them.
- ngspice ignored `m=` on a subcircuit instance in the first sizing deck, which made the unit look 16 times weaker, so every unit was drawn as its own instance (80 MIMs with 160 devices in a unit). That deck was not kept and the cause was not found again. Four separate kit MIM and switch instances against one of each with m = 4 give the same delay to the femtosecond, and the pi bench gives the same edges, so the units are merged again.
- A unit in the 16-unit stage was worth 0.99 ps and in the one-unit stage 1.15 ps, because the middle nodes carried different total loads. Every node now carries 16 units, switched or dummy.
- A 2/1 clock tap on mid1 could not drive the eight TSPC flip-flops, and the captured word changed during the rising edge of mid1. The synchroniser clock moved to its own inverter pair on the stage 1 input, and the capture register became a pair of latches on the mid1 phases.
- The take pulse arrived at the end of the L0 window and L0 closed on a half-way level, which left a select driver input at 1 V. The XOR output was buffered and the inverters that feed a select driver were sized.
- With minimum feeds and a two-inverter latch clock, selects changed 200 to 240 ps after the middle node fell, on top of the next rising edge. Sized feeds brought this to 100 to 230 ps, still late in stages 1 and 2 (attempts 3 to 20).
- A replica stage in front of stage 1, meant to give it the same input edge as later stages, made the carry worse (0.03 ps), because the later stages also slow each other when several are loaded. The input buffer was trimmed instead.
- Clocking the latch pfets from the middle node directly made the selects about 35 ps earlier, but its gate load, and the padding that kept the nodes equal, spread the steps from 0.54 to 2.34 ps. It was not kept.
- An off unit's bottom plate floated and settled over many cycles to a level set by the code history (about -0.43 V since power-up, 0 V if switched off later), so a code's delay drifted by 0.3 to 0.8 ps. A clamp from the plate to the middle node was added to every unit. A code's delay no longer depends on the codes run before it, and the edges after every update settle to within 0.4 ps of the code table.
- The first clamp was a transmission gate (nfet 0.75 and pfet 1.5, then both 0.42/0.5) driven by the select and its complement. It shorted the off unit during the edges, so the off unit loaded the node with its bottom plate junctions, about as much as the MIM itself. The rising step fell to half, the falling step to zero, and the delay grew by 70 to 160 ps. A single nfet clamp with its gate about one threshold above VSS replaced it.
- In the first cut at ss_hot bits 4 and 0 were never taken. The one-cycle take pulse of bit 4 arrived about 200 ps after mid1 rose instead of 40 ps, close to the moment L0 closed, with the mux output only half way, so the captured bit fell back on the next cycle. A two-cycle take alone lets the first window close on a half-way level, so the mux is now held for two cycles and a registered enable takes the word in the second (attempts 1 and 2). The cause for bit 0 was not found.
- The pi bench moved S one cycle before the next toggle. With the capture a cycle later than before, a LOAD late in the period was captured after S had moved, and a 16 to 15 update at ss_hot settled on code 0. S now moves just before the next toggle.
- KLU changed the ss_hot figures of the first cut, because its operating point at time zero gives the capture latches another power-up word. The first edges came about 25 ps later, as if bit 4 were set, and the unit settled slowly from there. Code 0 was 1.50 ps later, code 1 0.73 ps, and the difference halved about every slot to under 0.02 ps from code 15 on (864 edges outside the window instead of 865, span 23.6 ps instead of 25.1 ps, mean step 0.76 ps instead of 0.81 ps, largest step 3.71 ps and carry -24.1 ps unchanged). The code table at ss_hot depended on the power-up word for its first 15 codes (about 40 ns), while at tt each slot settled within 0.1 ps. The bench now leads with eight cycles, which also flush the four synchroniser flip-flops and the enable register.
