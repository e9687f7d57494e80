# Layout

quadcore is drawn in Magic by `layout/draw.py` (`make layout`), which writes each cell's .mag and GDS to build/layout. The script reads each leaf's schematic netlist (build/spice/CELL.spice) and draws every element with the kit's own device procedures from sky130A.tcl (`sky130::sky130_fd_pr__nfet_01v8_draw` and its kin), one generated cell for each distinct size. It then places the devices, joins them in metal and labels the ports. The script is a placer and channel router, not the hand placement list with straight wires that the plan asks for (design review R29, open): the device order is annealed with a fixed seed (40,000 steps, and 150,000 more for the interpolator's code path), a vote pass places each code path device with the stage it shares most nets with, up to 400 re-placements clear stub clashes, and each net's channel track is packed by the left-edge rule. No generator library or schematic writer is used. Every run starts from empty cells, and the GDS and extraction output are never committed.

The cells are cml2cmos, cmldiv2 and phaseinterp, each drawn as its own cell, and quadcore, which places them.

## Floorplan

Each leaf is one row of devices on either side of a routing channel. The N row hangs below the channel and holds the nfets and the resistors. The P row stands above it in one n-well and holds the pfets and the MIM arrays. The two rows keep their own positions along the cell, and a device starts no earlier than the last device placed in the other row, so the nfet and pfet of a gate share a column. Where an N-row stub would come within the metal2 spacing of a P-row stub, the later device moves right by 0.6 um and the cell is placed again. The channel holds one metal1 track for each net, and every pin comes down or up to its track in metal2. The ground track lies next to the N row and the supply track next to the P row. The other tracks are packed left to right and sorted so that nets fed mostly from one row lie near it. Each port rises in metal2 beside its first device to the cell's top edge, where it is labelled.

quadcore is one row of the seven instances, with the I side the mirror image of the Q side about the divider:

| Position | Instance | Cell | Orientation |
|---|---|---|---|
| 1 | xpi | phaseinterp | mirrored |
| 2 | xci | cml2cmos | mirrored |
| 3 | xcf | cml2cmos | mirrored |
| 4 | xdiv | cmldiv2 | as drawn |
| 5 | xcd | cml2cmos | as drawn |
| 6 | xcq | cml2cmos | as drawn |
| 7 | xpq | phaseinterp | as drawn |

The nets between the cells run in metal3 above the row, one track each, and the port risers of the cells climb to them in metal2. CLK_I and CLK_Q share the lowest track and end 3 um either side of the divider's centre, where they are labelled. Their routes are mirror images, so the two detector taps see equal wiring.

| Cell | Width (um) | Height (um) | Area (um2) | Wiring (fF) | Devices compared by netgen |
|---|---|---|---|---|---|
| cml2cmos | 98.1 | 87.7 | 8,606 | 364 | 38 |
| cmldiv2 | 169.2 | 49.4 | 8,365 | 653 | 32 |
| phaseinterp | 1,233.7 | 45.7 | 56,419 | 5,749 | 325 |
| quadcore | 3,065.0 | 107.0 | 328,003 | 14,584 | 793 |

The figures are from `signoff run signoff/quadcore.toml -j 2` on the present script and schematics (DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen, capacitance only). All four cells pass DRC and LVS, and the layout fault is caught. The run ends OPEN, because no bench measures quadcore itself and its one row, the area, is reported only. The run took 4.4 CPU minutes (user and system) and 3.2 minutes of wall time.

The drawing is the same from one build to the next. Three builds of the script before the code path of phaseinterp was placed (`make layout`, then `layout/draw.py` with PYTHONHASHSEED at 7 and at 99) wrote identical .mag files, timestamps aside. For the code path's placement, phaseinterp was placed with PYTHONHASHSEED at 7 and at 99 and gave the same device order and positions. The single-row drawing that came before read the nets of each device from a set, so its annealed order followed Python's string hashing and quadcore's area moved between 437,540 and 519,999 um2.

## What is drawn how

- Transistors are generated without guard rings, with gate contacts on the channel side. The generator still alternates them between both ends on short gates. The gate fingers are strapped in metal1 above and below the device and joined on its right, where the gate pin is. Each source and drain strip gets its own via to metal2.
- Every transistor has a substrate (N row) or well (P row) contact strip along its far side, tied to its own track, so every finger lies within the latch-up distance of a tap. The rows also carry taps at their ends, and every 5 um along them in all cells but cml2cmos.
- Long-channel banks (current sources with L of 0.5 um and eight or more fingers) are drawn as fewer, wider fingers of the same total width, at most 13 um each. The interpolator's starve banks (77 and 27 fingers of 10 um) become 60 and 21 fingers of 12.8 um, because Magic extracts every finger as its own device.
- Short-channel devices wider than 3 um are folded into fingers of at most 3 um of the same total width in cmldiv2 and phaseinterp. Their gate bars and drain strips are part of the wiring of the nodes they drive. cml2cmos keeps every device whole (its 12 um output pfet is one finger), because its swing nodes take their pins where they stand, and there fewer and longer strips carry less wiring than folded ones.
- Resistors are the kit's res_high_po generators, standing in the N row. The lower end leaves sideways and climbs past the body in metal2.
- The MIM capacitors are arrays of the kit's unit. The schematic's element with mult = N becomes N units in one generator array, each its own device, on shared plates: the top plates join in metal4 below the array, the bottom plates in metal4 above it. Each bit of phaseinterp is therefore 2^k separate 1 um x 1 um units on its own bottom-plate net, with its one multi-finger switch, as the schematic has it.
- The device order along the row is found by annealing on the summed span of every net, from the schematic's order with a fixed seed. The interpolator's stage nodes (mid, bot, dum, in, xp, xn) count ten times as much as other nets, and the supplies a twentieth. In phaseinterp each stage is then gathered into one group in signal order where its first device stood: the devices on its mid, bot and dum nets (inverter pair, unit arrays, switches, clamps and the next stage's input inverter) and after them its two starve banks.
- The code path of phaseinterp is then cut into pieces. A device on a stage clock or select (ck, ckb, sel, selb with the stage number) goes just ahead of that stage, and any other device goes with most of the devices it shares a signal net with. Each synchroniser flip-flop moves as one piece. The pieces are then annealed again between the stages, which stay whole and in order, with the clocks and stage inputs counted ten times.
- cml2cmos is drawn as two mirror halves, the true path on the left and the complement path on the right, with its gate-bias divider at the left end. In each half the output keepers stand between the mirror and the first inverter, and the cross-coupled keepers of both halves meet in the middle. Each net of one half shares its track with its twin in the other, and OUT's riser has an unlabelled twin on OUTB. The twin resistor XR2 is drawn turned, so that the end climbing past its body carries net3 as XR1's carries net2.
- The converter's swing nodes net7 and net11 have no channel track. Each has a metal4 bar over each row, one at the height of the row's pins and one 1.2 um deeper into the row, and every pin reaches its bar through a short metal2 jog and stacked minimum vias. A metal4 joint crosses the channel at the net's outer end, left of the first inverter for net7 and right of it for net11. net7 takes the pin level of the P row and the deep level of the N row, and net11 the reverse, so the two carry the same wiring and neither joint crosses a bar of the other.
- The device rows stand 0.5 um from the channel.
- The divider's outputs are differential pairs (IP and IN, QP and QN). Each pair gets two tracks side by side next to the N row, which feeds them, and both tracks run over the union of the two nets' spans, so the two nets of a pair carry wiring within 0.7 fF of each other.
- LVS compares each cell with its netlist less the schematic's ideal capacitors (`tools/lvs_netlist.py`, called by `make layout`), because LVS refuses ideal elements. cmldiv2 has none left. cml2cmos and phaseinterp keep their wire estimates, because the benches still simulate their schematics.

xschem/quadcore.sch has wires on its signal path, the divider in the middle, the I path above and the Q path below as its mirror.

![quadcore, centre 800 um: divider, four converters and the inner ends of both units](../quadcore_layout.png)

The picture is made by `make layout-png` (layout/render.py, KLayout) from build/layout/quadcore.gds.

## Critical nets

Wiring below is the extracted capacitance from a node to every other net, summed from `signoff extract signoff/quadcore.toml` on the present drawing. The single-row column is the drawing before the compaction, in which every device had its own slot along the row (the interpolator's figures there are from an earlier revision of the unit).

| Cell | Node | Single row (fF) | Present (fF) |
|---|---|---|---|
| cml2cmos | net2, net3 (pair gates) | 37.1, 33.5 | 30.6, 29.7 |
| cml2cmos | net5, net9 (pair outputs) | | 7.9, 7.5 |
| cml2cmos | net7, net11 (swing nodes) | 27.8, 26.8 | 11.8, 11.6 |
| cml2cmos | net12, OUT (outputs) | 21.8, 21.6 | 18.2, 18.4 |
| cmldiv2 | IP, IN, QP, QN | | 29.7, 29.1, 27.0, 27.7 |
| cmldiv2 | CKP, CKN | | 19.4, 18.5 |
| phaseinterp | mid1 to mid5 | 55 to 78 | 48.9, 48.5, 49.4, 52.1, 47.4 |
| phaseinterp | bot1 | 37 | 32.4 |
| phaseinterp | in1, ckf, ckf_b | | 63.3, 56.8, 13.9 |
| phaseinterp | ck1 to ck5 | | 51.5, 18.2, 25.4, 19.3, 22.7 |
| phaseinterp | ckb1 to ckb5 | | 38.5, 14.2, 13.3, 10.0, 6.6 |
| phaseinterp | toggled, cen, cen_b, take, take_b | | 32.2, 75.1, 45.6, 42.4, 47.5 |
| phaseinterp | sel1 to sel5 | | 88.5, 35.2, 22.2, 32.2, 25.0 |
| phaseinterp | h1_3, h1_2, h1_1, h1_0 (L1 to stage 2) | | 37.1, 90.5, 39.6, 71.3 |
| phaseinterp | f2_2, f2_1, f2_0, f3_1, f3_0, f4_0 (stage 2 onwards) | | 43.8, 30.9, 14.3, 32.0, 25.1, 11.7 |
| phaseinterp | a2_3, a3_2, a4_1, a5_0 (latch nodes ahead of the select drivers) | | 45.0, 12.4, 34.1, 9.9 |

The converter's swing nodes were thought to need about 10 fF to switch at ss_hot (see the open points), and the interpolator's middle nodes carry sixteen to seventeen times the schematic's 3 fF estimate.

The interpolator's code path figures are from `make layout` on the present script (71 CPU s for the four cells and the extraction). Its extracted net names are those of the schematic, so the quad bench's register nodes (sel1 to sel5, d1_k, d2_k, e_k, a0_k and the rest) exist in the extraction as they are.

## Benches on the extracted cells

Each leaf was tried in the benches with a temporary layout key (`parasitics = "c"`) in a copy of signoff/easyquad.toml before it was keyed for good.

### cmldiv2

Conv bench on the extracted divider with the converters' schematics (`signoff sim signoff/easyquad.toml conv --corner C -j 2`, each corner with its 20 mismatch samples), present drawing. Each figure is the worst of the four converter outputs.

| Corner | -40 C | 27 C | 125 C | 20 samples | CPU (s) |
|---|---|---|---|---|---|
| tt | 49.76 % | 50.13 % | 50.56 % | 48.11 to 51.28 % | 285 |
| ss_hot | 49.31 % | 49.67 % | 50.44 % | 47.82 to 51.95 % | 234 |
| ff_cold | 49.82 % | 50.21 % | 50.56 % | 48.17 to 50.80 % | 377 |

Row duty (48 to 52 %) holds at every point, as on the schematics (49.32 to 50.59 %). Row duty_mismatch binds at tt only, where it holds at 48.11 to 51.28 % against 48.92 to 51.60 % on the schematics. Its worst case is sample 16 at the feedback converter, 0.11 % inside the limit. At ss_hot, where the row does not bind, the same sample reads 47.82 %. The CPU column is user and system time of the whole corner run, three points and 20 samples, at 9.0 to 15.6 s a point and 7.0 to 22.6 s a sample.

Before the output pairs were balanced, IP carried 3.2 fF more than IN, the I outputs sat 0.45 % below the Q outputs at tt and 27 C, and sample 16 read 47.997 % at tt, just outside the row. With the balanced tracks I and Q agree within 0.04 % at that point.

The divider is therefore keyed in signoff/easyquad.toml, so the conv, loop, ramp and spur benches simulate its extraction, and its schematic lost its wire and bottom-plate estimates (5 fF on CKP and CKN, 10 fF on each output) in the same commit.

The ramp bench on the extracted divider (`signoff sim signoff/easyquad.toml ramp -j 2`, three corners) meets its rows ramp_no_lol, ramp_no_slip, ramp_band_step (0.39 to 0.54 rad) and lock_from_reset (11.0 to 16.1 us). It took 6.8 CPU minutes by the bench's own count (126.7, 125.6 and 154.4 s), against 6 minutes in the plan and 5.0 minutes in the last CI run on the schematic. The machine carried a load of 6 to 9 busy cores during the run, which lengthens CPU times, so the two figures are not strictly comparable.

The loop bench at ss_hot on the extracted divider (`signoff sim signoff/easyquad.toml loop --corner ss_hot -j 2`) meets every row it prints there, lock_hold included: the late-REF run's span change is 17.4 % above the model's (78.4 ps against 66.8 ps, limit 20 %), where the schematic gave 23.5 %. It took 2,246 CPU seconds by the bench's own count. At tt and ff_cold the loop bench on the extracted divider ran first in the CI runs after the keying, whose figures are in the README.

The spur bench on the extracted divider (`signoff sim signoff/easyquad.toml spur -j 2`, nine points and ten samples at tt) meets ref_spur (-104.6 to -85.5 dBc), ref_spur_mismatch (-105.6 to -87.9 dBc), comparator_range (no failures at the nine points) and window_strobe_time (0.007 to 0.046 ps). It took 1,504 CPU seconds (user and system, 25 minutes) under the same load, against 19.1 minutes in the last CI run on the schematic and 13 minutes in the plan.

### cml2cmos

Conv bench on the extracted divider and converters (`signoff sim CONFIG conv --corner C -j 1`, where CONFIG is a copy of signoff/easyquad.toml with a layout key for cml2cmos), present drawing with the swing nodes at 11.8 and 11.6 fF. Each figure is the output farthest from 50 %, at ff_cold including the smallest swing.

| Corner | -40 C | 27 C | 125 C | 20 samples | CPU (s) |
|---|---|---|---|---|---|
| tt | 49.31 % | 50.22 % | 50.72 % | 44.23 to 54.46 %, 13 outside | 401 |
| ss_hot | 4 rising edges | 47.86 % | 49.36 % | 26.08 to 77.98 %, 1 with no edges | 341 |
| ff_cold | 49.50 % | 50.40 % | 50.79 % | 46.67 to 53.06 %, 2 with unequal periods (494.4 to 500.3 ps) | 522 |

Row duty is missed at ss_hot only, at -40 C, where the outputs stop after four rising edges, and at 27 C (47.86 % at the Q converter). Row duty_mismatch is missed at tt, where the samples spread with a standard deviation of 1.6 to 2.2 % per output against 0.5 to 0.7 % on the schematic. A point takes 10.8 to 32.8 CPU seconds and a sample 10.1 to 28.0 s, so the three corner runs took 21.1 CPU minutes (user and system) against 9 in the plan. The four converters draw 12.7 mW at tt and 27 C.

The drawing before (one channel track for each net, devices folded to 3 um, swing nodes at 20.0 and 19.2 fF, pair gates at 31.9 and 29.6 fF) gave the figures below, with `-j 2`. Its ff_cold row is from the drawing before the divider's output pairs were balanced.

| Corner | -40 C | 27 C | 125 C | 20 samples | CPU (s) |
|---|---|---|---|---|---|
| tt | 48.66 % | 49.48 % | 50.90 % | 43.22 to 54.81 %, 17 outside | 505 |
| ss_hot | no edges | 48.71 % | 52.01 % | 8 of 20 with no edges | 407 |
| ff_cold | 49.43 % | 50.27 % | 50.70 % | 2 of 20 with unequal periods (494.7 to 500.4 ps) | 636 |

The redraw therefore brought ss_hot 125 C inside the row, cut the ss_hot samples that stop from 8 to 1 and the spread at tt by about a fifth, but ss_hot -40 C still stops. The four converters drew 13.1 mW at tt and 27 C on that drawing.

To see which nodes carry the spread, tt sample 5 (44.23 % at the dummy converter) was rerun in plain ngspice on a copy of the bench's deck, with the extracted capacitors on some nets of cml2cmos set to zero. Duty was read from the deck's output table with the bench's own `conv_measure.duty_cycle`, from 10 ns over six periods.

| Capacitors set to zero | I (%) | Feedback (%) | Q (%) | Dummy (%) |
|---|---|---|---|---|
| none | 48.16 | 50.82 | 52.73 | 44.23 |
| net7, net11 | 48.64 | 50.66 | 52.08 | 46.23 |
| net4, net5, net8, net9 | 49.11 | 50.90 | 52.17 | 47.12 |
| net2, net3 | 48.90 | 50.48 | 51.41 | 47.32 |
| OUT, net12 | 48.74 | 50.77 | 51.68 | 45.57 |
| net6, net10 | 48.55 | 50.92 | 52.57 | 45.41 |
| all, halved | 49.06 | 50.69 | 51.56 | 47.33 |
| all | 49.48 | 50.54 | 50.78 | 48.35 |

No single node carries the spread. Each group takes a part of it, and with every extracted capacitor halved the sample is still outside the row. Note that the random draws follow the order of the devices in the netlist, so sample 5 of the extraction is not the same draw as sample 5 of the schematic. cml2cmos is not keyed and keeps its schematic and its wire estimates.

### phaseinterp

The pi bench is run at tt on the merged extraction (`signoff sim CONFIG pi --corner tt -j 1`, with `extracted = "build/layout/phaseinterp.merged.spice"` beside the layout key). `layout/merge_parallel.py` writes each set of parallel copies (same model, size, gate, body and source-drain pair, or the same plates) once with m and the mean of the copies' source and drain junctions, so the netlist has as many device lines as the schematic and keeps every extracted capacitor.

On the drawing before the code path was placed beside its stages, with the merge that copied the first finger's junctions, CLKOUT switched (666 rising and 666 falling output edges for 668 input edges), but the code did not move the delay:

| Code | Rising delay (ps) | Falling delay (ps) |
|---|---|---|
| 0 | 973.56 | 990.57 |
| 16 | 974.94 | 989.98 |
| 31 | 975.50 | 989.83 |

Both tables changed smoothly, in steps of 0.03 to 0.12 ps, and the falling one ran backwards, so the bench stopped with "the mean step is not positive". On the schematic the code spans 34.1 ps (rising) at tt around 591.8 ps at code 16 (phaseinterp note). That run took 449 CPU seconds.

The devices of the merged extraction match the schematic's one for one (model, total width, length, multiplier, MIM units and nets per bit), so the units were not the cause. The design deck (benches/cells/phaseinterp_tb.sp with the merged extraction in place of the schematic, tt, 65 CPU s) showed that the selects never changed. sel1 stayed low and sel2 to sel5 high, the word the unit powers up with, so every code gave the delay of that word, and the drift was most likely the unit settling. The code path's clocks could not swing through their wiring (see Failures met on the way). The unit drew 11.7 mW in that deck, where the pi bench gives 7.16 mW on the schematic.

On the present drawing and merge the LOAD synchronisers toggle, but the enable synchroniser does not. In the design deck (61 CPU s) ld1 to ld4 and toggled swing fully, cen reaches only 0.58 V, and the selects again keep their power-up word. ckf still carries 57 fF of wiring on its 3/1.5 inverter and swings with slow edges. Two trials in the same deck widened devices in the merged netlist (through m) without redrawing them:

- The ckf inverters three and four times wider: ckf swings fully, but toggled reaches only 1.05 V and cen 0.52 V.
- In addition the XOR that makes toggled and its input inverters three times, the enable synchroniser and the cen_b inverter twice: cen swings fully and the word is taken. sel1 and sel2 (bits 4 and 3) follow the table 1.1 to 1.8 ns after LOAD up to code 16, but sel2 has not returned for code 31 when the run ends 4 ns later, sel3 and sel5 never change and sel4 changes at the wrong times. The delays (995.7 to 1,017.2 ps) follow no staircase, and the unit draws 12.7 mW.

The lower bits pass through the latches clocked by ck2 to ck5, whose data nets still run 100 to 400 um between the stages. The code path is therefore sized and timed for its gates alone, and only a schematic reworked with wire estimates on these nets can make the extraction step. The pi bench on the present drawing (559 CPU s by `/usr/bin/time`, beside a CI run) gives delays of 997.5 to 1,024.2 ps with no code staircase and 666 output edges for 668 input edges, as before, and stops with "update at cycle 658 runs past the record", so every pi row has no value. phaseinterp is not keyed and keeps its schematic and its wire estimates.

The design deck on a rebuilt merged extraction of the present drawing gives the same picture (cen peaks at 0.58 V, no word is taken, 6.03 mA at tt), and so does the schematic with the extraction's wiring on its code path nets. With the code path sized for that wiring in the schematic and drawn again, the word is taken at tt, but the selects move up to 471 ps after their middle nodes fall, after the low phase has ended, and the unit loses output edges (pi bench, 665 of 668 edges at tt and 306 of 668 at ss_hot), more of them with larger clock taps. At a fixed code the present drawing passes every edge. The trials are in the phaseinterp note.

The middle nodes carry 47 to 52 fF of wiring on top of the units and gates of the schematic. Of mid2's 48.5 fF, 9.6 fF is to VSS, 4.6 fF to VDD and 8.2 and 8.7 fF to bot2 and dum2, the fringe between the plates of the 1 um x 1 um units and their metal4 joins. The kit's generator spaces the units about 3.8 um x 2.6 um apart and gives each its own bottom plate, so an array of 16 units is 15 um x 10.4 um.

## Layout fault

The fault `output_pfet_without_via` (tests/faults/output_pfet_without_via.patch) leaves out the via between the drain of cml2cmos's output pfet and the OUT track, so OUT rises through its keeper alone. The output pfet is one finger of 12 um, the only pfet of that width on OUT, so the patch picks it by its width. Because no bench simulates the extracted converter, the fault is aimed at the LVS check of signoff/quadcore.toml (`fails = "lvs:cml2cmos"`), where the open drain is a net mismatch. It is caught there, in 82 s of the run above.

## Failures met on the way

- The kit's device procedures draw at the origin of the cell being edited, whatever the box, so every device was first drawn on top of every other. Each distinct device is now its own generated cell, placed with `getcell`.
- `load CELL -force` reads a cell that is already on disk, so a second run drew over the first. The script now deletes a cell's files before drawing it.
- Via pads of 0.32 um were 0.12 um apart at the 0.44 um pitch of a pfet's contacts (met1.2). The pads are 0.26 um across the row.
- The metal3 island that takes a MIM's top plate down lay closer than capm.11 allows to the capacitor. It now sits 1.4 um below the array.
- Fingers 10 um tall with taps only at the rows' ends failed the latch-up rules (LU.2, LU.3) in the middle of the wide banks. Each transistor now has its own tap strip, and a bank's fingers are at most 13 um. Fingers of 40 um had failed LU.2 again.
- With one slot per unit capacitor at the end of the row, the interpolator's middle nodes carried 93 to 104 fF of wiring and its bottom-plate nets up to 75 fF. Arrays on shared plates, placed beside their stage, and the ordering brought the middle nodes to 55 to 78 fF.
- The extracted converters missed the duty row in both directions as the row order changed: 45.6 % (I) with the schematic's order and 54.9 % with the first annealed order, at tt and 27 C. The mirror-loaded pairs' output nodes carried 17 and 12 fF in the first and 9 and 17 fF in the second, and duty moves by about 0.7 % per femtofarad of that difference. The mirror halves with twin tracks bring the pair (net5 and net9) to 8.2 and 7.8 fF.
- The single-row drawing stopped the extracted converters at ss_hot and at tt -40 C, and its extracted interpolator gave no output edge at tt, because its swing nodes carried 27 to 37 fF and its middle nodes 55 to 78 fF. Shared N and P columns, folded devices and per-stage groups brought them to the figures above.
- With the N and P rows sharing columns, a P-row stub came 0.08 um from an N-row stub of the same net, which Magic flags as metal2 spacing (met2.2) in phaseinterp. The stub check now also moves a device whose stub would pass one of its own net without lining up.
- The annealed order depended on Python's string hashing, because the nets of each device were read from a set, so two runs could draw different cells. They are now read in sorted order.
- On the merged extraction of phaseinterp the code did not move the delay (973.56 to 975.50 ps rising over the table at tt). The unit's devices, sizes, MIM arrays and nets per bit matched the schematic, and the selects never changed: in the design deck (benches/cells/phaseinterp_tb.sp on the merged extraction, tt) sel1 stayed low and sel2 to sel5 high, the power-up word, for the whole run. The code path stood in one piece at the far end of the row from stage 1, so ck1 carried 242 fF of wiring, ckf 148 fF, ckf_b 83 fF and ckb1 89 fF. Its inverters and flip-flops are sized for their gates alone, ck1 swung only from 0.19 to 1.16 V and the LOAD synchroniser never toggled. The code path is now placed beside the stages it clocks (see What is drawn how), which brings ck1 to 51 fF, ckf to 57 fF and ckf_b to 14 fF.
- `layout/merge_parallel.py` wrote the first copy's source and drain areas and perimeters times m. Magic gives an outer finger whole strips and an inner one half of each shared strip, so the merged netlist overstated the junctions, by 78 % in drain area on the 16-finger switch of bit 4 and by 67 % on the output driver's pfet. In a 7 ns deck at tt the merged and the unmerged extraction differed by 0.29 V on ckf, and the synchronisers settled in opposite states. The merge now writes the mean of the copies' junctions on each net, and the two netlists agree within 0.1 mV in that deck.
- Wider track pitches (1.1 and 1.5 um) and 2 um fingers raised the swing nodes' wiring, because the stubs grew longer. A 0.5 um pitch left net7 at 20.4 fF and raised the pair gates by 3 fF, so the pitch stays at 0.7 um. Moving the rows from 1 um to 0.5 um from the channel took 0.7 fF off net7.
- Taking net1, net2, net3 and NBIAS out of the converter's channel into metal3 tracks over it brought net7 and net11 only to 19.0 and 18.2 fF, and raised net2 and net3 to 35.8 and 33.7 fF. With net7's track and stubs left out of the drawing, net7 still carried 9.6 fF (5.4 fF of it to VDD), and alone the 12 um pfet in four fingers carried 1.9 fF on its gate and the 7 um pfet in three fingers 1.8 fF on its drains. About 9 fF of the swing node is therefore in its devices, their straps and their pads, wherever the node is routed. These three figures are from Magic's extraction of trial drawings with signoff's settings (flat, capacitance only, no threshold), run outside signoff.
- The swing nodes then got bars instead of a track. Bars in metal3 over the supply tracks at the channel's edges gave 17.2 and 17.1 fF, and bars at the pins 16.2 and 15.8 fF. With the output keepers moved out of the middle they carried 14.8 and 14.9 fF, in metal4 14.3 and 14.4 fF, and with fingers of at most 4, 6, 8 and 12 um 12.9, 12.5, 13.1 and 11.7 fF on net7. The present order, which puts the first inverter ahead of the output inverter, gives 11.8 and 11.6 fF with about 0.4 fF less on net5 and net9. With the output keepers back in the middle the swing nodes carry 12.8 and 12.5 fF and the outputs 16.5 and 16.4 fF instead of 18.4 and 18.2 fF. All of these are from `signoff extract signoff/quadcore.toml cml2cmos`.
- net2 carried 2.3 to 2.7 fF more than net3, because XR1's climbing end carried net2 and XR2's carried net1. Turning XR2 brought the pair within 0.9 fF. Tracks for net2 and net3 side by side over the same span, as for the divider's outputs, raised both by about 6 fF and left them 2.3 fF apart, and the bias divider split between both ends of the cell changed nothing.
- The first minimum vias under the bars failed metal2 spacing (met2.2) in 20 places, in notches between a pin's via1 pad and a via2 pad a few tens of nanometres away. One rectangle over both pads and the jog between them removed the notches. A metal3 island of 0.33 um square under a via3 failed the minimum area (met3.6), so it is 0.75 um tall. Bar levels 0.8 um apart instead of 1.2 um brought the vias of the two bars within the metal3 spacing and saved nothing.

## Open points

- The extracted converters still miss both duty rows, so cml2cmos keeps its schematic. In a plain ngspice copy of the ss_hot deck on an earlier drawing, with the extracted capacitance of net7 and net11 halved (about 10 fF), the converter switched at 27 C and -40 C, and at three quarters of it net7 stayed above 0.85 V. The redrawn swing nodes carry 11.8 and 11.6 fF, and about 9 fF of that is in the devices themselves, so the drawing alone cannot bring them much lower. The spread at tt comes from the wiring and not from the draws of the extracted fingers. The pair gates' wiring (about 20 fF each besides the coupling to INP and INN) slows the signal at the gates from 12.4 to 8.1 mV/ps, and the slower stages behind them add to it. Of the resize trials in doc/notes/cml2cmos.md, one (swing keepers 4.5/1.5, 6 um pairs, five tail units) holds duty at the nine points, but none brings the tt samples inside duty_mismatch (46.88 to 52.10 % at best), so resizing alone does not meet the rows. An interleaved row (true and complement devices side by side in signal order) was drawn as a trial and took only 2 and 4 fF off net2 and net3, left them 2.9 fF apart and raised the swing nodes to 13.0 and 13.6 fF, so the mirror halves stay.
- Every source and drain strip still reaches a channel track through its own metal2 stub, and every net has one track. phaseinterp is 1,234 um long, and quadcore's aspect ratio is 29 to 1. Several shorter rows, each stage with its own channel, were not tried.
- The benches simulate the leaves' own extracted netlists and the wire estimates of quadcore's schematic, so the metal3 buses of the drawn quadcore (about 0.98 pF of its 14.6 pF of wiring, the block's wiring less that of its seven cells) are in no bench. The quad bench simulates quadcore's schematic level with the extracted divider, so it does not see them either. QLOAD's bus runs beside the buses of the divider outputs and crosses their risers, and couples 17.6 fF onto DIV_QP, 17.5 fF onto DIV_IN and 3.4 fF onto DIV_QN (`signoff extract signoff/quadcore.toml quadcore`, present drawing), so each QLOAD toggle moves the lane-clock edges.
- The extracted interpolator's code path does not work at tt, because its nets carry 10 to 90 fF of wiring (ckf 57 fF, ck1 51 fF, cen 75 fF, sel1 89 fF, h1_2 91 fF). Sized for that wiring, it takes the word, but each stage's tap, clock inverter, latch and select driver then take longer than the stage's low phase, and the unit loses output edges through the coupling of the code path to the stage nets. The extracted stages take 127 to 155 ps each at tt, twice the schematic's. The stage nets also share the channel with the code path (in1 has 47.4 fF to code path nets). Each stage's latches, select driver and switches drawn together with short clocks, no code path track beside a stage net, and middle nodes with less wiring are the next steps (phaseinterp note).
- Antenna rules were not run.
