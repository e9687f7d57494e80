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

- The starve devices set the step. The nfet (W=270, L=0.5) carries 1.35 mA and the pfet (W=770, L=0.5) 1.9 mA. The pfet is given more current because the pull-up of the middle node was the slower side, and the falling-edge step is still about 8 % larger than the rising one.
- The series switching devices are small (nfet 5.5, pfet 11) and the restorer is strong (8/4), so that the next stage sees a sharp input edge. In our first trial, with series devices of 10/20 and a 5/2.5 restorer, the restorer edges were 100 to 150 ps long and set the stage delay, which also made the rising delay 75 ps longer than the falling one (CLKOUT at 35 % duty cycle).
- The input buffer that drives stage 1 is weak (3/1.5) on purpose. Its slower edge makes a stage 1 unit weigh like a unit of the later stages, which see the restorer edges of a loaded stage. This is a trim, and the carry step is sensitive to it.
- The output driver starts with an inverter of the same size as a stage input, so that stage 5 sees the same load as the others, and drives the spine with a 20/10 inverter.
- The clamp gate of an off unit sits at vbleed, the gate of a diode-connected minimum nfet fed with 2.5 uA from PFLAT (a 1/0.5 pfet), about one threshold above VSS. The clamp then conducts only while both of its ends are near VSS, so it pulls the plate to 0 V in every low phase and stays off during the edges. The select-bar inverter that drives the clamps of a stage has its pfet source on vbleed instead of VDD. A clamp gate at VDD shorts the off unit during the edges as well, so the off unit then loads the node with its bottom plate junctions and the step is lost (see the failures).
- A clock tap (4/2) and its inverter (4/2) sit on every middle node and clock that stage's latches. Each middle node also carries a 3 fF wire estimate.

## Coherent update

Every select changes while its own middle node is low, that is after a rising CLKIN edge has passed the stage and before the following falling edge reaches it. A rising output edge then sees the old code in every stage and the next falling output edge sees the new code in every stage. We change the loads in the low phase because both connections of the bottom plate (the switch to VSS and the clamp to the middle node) hold it near 0 V there, so a change moves almost no charge.

- LOAD passes two TSPC flip-flops and a third one with a transmission-gate XOR, all clocked by ckf. ckf is taken from the stage 1 input through two inverters, so it rises as mid1 falls. The XOR gives a pulse (take) of one cycle.
- The capture register is a master-slave pair of dynamic latches per bit. L0 is open while mid1 is high and takes S4..S0 through a mux when take is high, and its own output otherwise. L1 is open while mid1 is low. The word is refreshed every cycle, and its power-up state is some code that stays until LOAD first toggles.
- Stages 2 to 5 take the word through transmission-gate latches that are open while their own middle node is low. A latch forwards the inverted bit, and each bit reaches its own stage inverted so that the latch node drives the select inverter directly. The inverters and gates that feed a select driver are sized for it.

Because a latch is open for the whole low phase, a hop only has to fit inside the half period that follows the edge, not inside one stage delay, so we did not use edge-triggered forwarding.

## Figures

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

With the clamp, the delay of a code no longer depends on the codes run before it, and the edges after every update settle to within 0.4 ps of the code table. The bench was not run at ss_hot or ff_cold with the clamped schematic. The figures below are from the floating-plate schematic:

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

We ran the pi bench at tt (`signoff sim signoff/easyquad.toml pi --corner tt -j 1`, schematic) on the schematic with separate units and the default solver, and again on the merged schematic with `.options klu`. Every figure the bench prints is the same to its last digit (step mean 1.1483 ps, largest step 1.6534 ps, span 35.596 ps, code 16 at 604.88 ps, 66 of 96 updates outside the window, 6.2079 mW). Reading both edge records with the bench's own code:

| Figure | Separate units, default solver | Merged units, KLU |
|---|---|---|
| Device instances in the netlist (counted with mult) | 469 (469) | 256 (469) |
| Largest difference of a code's delay, rising and falling | | 1.7e-6 ps, 3.0e-6 ps |
| Largest difference of any of the 665 rising and 665 falling edges | | 1.2e-5 ps |
| Bench CPU time, user and system | 347 s | 200 s |

The two runs took the same 76226 time steps. We did not run the merge and KLU apart, so the 1.7 times speed-up is not split between them. Both were taken back to back on the same machine, with other simulations running beside them. The 836 s in the table above came from an earlier run of the separate units, and we did not repeat it.

## Open problems

- R1 fails at tt on exactly one edge per update. The first falling output edge after the update is 3.0 to 3.5 ps late against the old code, at every LOAD phase, in the updates that turn off the units of stage 1 or stage 2 (15 to 16, 16 to 15, 8 to 7, 24 to 23). The two that turn off only stages 3 to 5 (7 to 8, 23 to 24) pass, and all other edges, rising and falling, lie inside the window. We have not found the cause. Stages 1 and 2 have the latest selects, and the select-bar inverter, whose pfet source is vbleed, turns the clamps on slowly, so these are the first things to check.
- The falling carry step (15 to 16) is 0.53 ps and the rising one 1.65 ps. Both are outside 1.06 to 1.44 ps. The input buffer trim was not redone for the clamped unit.
- At ss_hot the path from LOAD to take (TSPC flip-flops, XOR and buffers, about 250 ps at tt) is too slow for the L0 window, and bits 4 and 0 are lost. The take pulse must settle in the low phase of mid1 at every corner. Its arrival moves by about 160 ps between tt and ss_hot, so shifting its phase alone will not hold over the corners and the path must also become shorter. A short trial of the clamped schematic at ss_hot (code 16 loaded once) shows a second cause for bit 4. Take rises 170 ps before L0 closes, but the mux node (d1_4) is slow and the L0 output (a0_4) has not moved when L0 closes. That output carries the large feed inverter that drives the select latch of stage 1, behind two minimum transmission gates. Wider capture gates for bit 4 (1/2 instead of 0.42/0.84) alone did not help in the same trial. A take pulse two cycles long (a fourth TSPC flip-flop, take = ld2 XOR ld4) did: bit 4 was taken in both directions at ss_hot, because the second L0 window sees a settled mux. The first window can then close on a half-way level, which the feed inverter rejected in that trial (a0_4 reached 0.6 V). This change has not been run on the bench. At tt the design deck gives the same bit weights with it and 6.27 mW, and at ss_hot sel1 then changed only 60 ps before mid1 rose.
- The carry trim through the input buffer does not hold over the corners (1.49 ps at tt, 2.30 ps at ff_cold, floating-plate schematic).
- The power is above the 6 mW budget for one unit with its driver at tt (6.21 mW).
- With merged units and KLU the bench takes 200 CPU seconds at tt, inside its budget of 7 minutes a point, but it has not been timed at ss_hot or ff_cold.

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
