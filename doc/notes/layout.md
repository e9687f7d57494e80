# Layout

quadcore is drawn in Magic by `layout/draw.py` (`make layout`), which writes each cell's .mag and GDS to build/layout. The script reads each leaf's schematic netlist (build/spice/CELL.spice) and draws every element with the kit's own device procedures from sky130A.tcl (`sky130::sky130_fd_pr__nfet_01v8_draw` and its kin), one generated cell for each distinct size. It then places the devices, joins them in metal and labels the ports. No router, generator library or schematic writer is used. Every run starts from empty cells, and the GDS and extraction output are never committed.

The cells are cml2cmos, cmldiv2 and phaseinterp, each drawn as its own cell, and quadcore, which places them.

## Floorplan

Each leaf is one row of devices on either side of a routing channel. The N row hangs below the channel and holds the nfets and the resistors. The P row stands above it in one n-well and holds the pfets and the MIM arrays. Each device has its own slot along the row, so no pin of the N row shares an x position with a pin of the P row. The channel holds one metal1 track for each net, and every pin comes down or up to its track in metal2. The ground track lies next to the N row and the supply track next to the P row. The other tracks are packed left to right and sorted so that nets fed mostly from one row lie near it. Each port rises in metal2 beside its first device to the cell's top edge, where it is labelled.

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

| Cell | Width (um) | Height (um) | Area (um2) | Wiring (fF) | Devices matched |
|---|---|---|---|---|---|
| cml2cmos | 131.0 | 89.4 | 11,718 | 469 | 32 |
| cmldiv2 | 152.5 | 49.7 | 7,585 | 593 | 22 |
| phaseinterp | | | 84,228 | | 256 |
| quadcore | | | 437,540 | | |

Areas are from `signoff run signoff/quadcore.toml -j 8` on the present schematics (DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen, capacitance only), where all four cells pass DRC and LVS and the fault check took 55 s. The run ends OPEN, because no bench measures quadcore itself yet and its one row, the area, is reported only. The widths, heights and wiring of cml2cmos and cmldiv2 come from the same drawing in an earlier run. Those of the interpolator and quadcore were not recorded for the present unit, and the device counts are the schematic's device lines. The device order of a row depends on Python's string hashing, so the interpolator's and quadcore's outlines change from one build to the next (441,603 um2 for quadcore in the build that drew the picture).

## What is drawn how

- Transistors are generated without guard rings, with gate contacts at both ends (the generator alternates them for short gates). The gate fingers are strapped in metal1 above and below the device and joined on its right, where the gate pin is. Each source and drain strip gets its own via to metal2.
- Every transistor has a substrate (N row) or well (P row) contact strip along its far side, tied to its own track, so every finger lies within the latch-up distance of a tap. The rows also carry taps at their ends, and every 5 um along them in all cells but cml2cmos.
- Long-channel banks (current sources with L of 0.5 um and eight or more fingers) are drawn as fewer, wider fingers of the same total width, at most 13 um each. The interpolator's starve banks (77 and 27 fingers of 10 um) become 60 and 21 fingers of 12.8 um, because Magic extracts every finger as its own device.
- Resistors are the kit's res_high_po generators, standing in the N row. The lower end leaves sideways and climbs past the body in metal2.
- The MIM capacitors are arrays of the kit's unit. The schematic's element with mult = N becomes N units in one generator array, each its own device, on shared plates: the top plates join in metal4 below the array, the bottom plates in metal4 above it. Each bit of phaseinterp is therefore 2^k separate 1 um x 1 um units on its own bottom-plate net, with its one multi-finger switch, as the schematic has it.
- The device order along the row is found by annealing on the summed span of every net, from the schematic's order with a fixed seed. The interpolator's stage nodes (mid, bot, dum, in, xp, xn) count ten times as much as other nets, and the supplies a twentieth.
- cml2cmos is drawn as two mirror halves about its gate-bias divider, the true path on the left and the complement path on the right. Each net of one half shares its track with its twin in the other, and OUT's riser has an unlabelled twin on OUTB.
- The schematics keep their wire-estimate capacitors, because no bench simulates an extracted leaf yet. LVS compares each cell with its netlist less those estimates (`tools/lvs_netlist.py`, called by `make layout`), because LVS refuses ideal capacitors.

xschem/quadcore.sch was redrawn with wires on its signal path, the divider in the middle, the I path above and the Q path below as its mirror. Its netlist is the same as before, line for line after `make netlist` with the instance names set aside.

![quadcore, centre 800 um: divider, four converters and the inner ends of both units](../quadcore_layout.png)

The picture is made by `make layout-png` (layout/render.py, KLayout) from build/layout/quadcore.gds.

## Benches on the extracted cells

The runs in this section and the next were made on a revision with the repaired interpolator of the quadrature path's rework (two-period select, registered capture), which is not in the present schematic. The drawing script draws whichever netlist the schematic gives.

Magic writes every finger and every unit capacitor as its own device, so the extracted netlists are longer than the schematics:

| Cell | Device lines, schematic | Device lines, extracted | Capacitors, extracted |
|---|---|---|---|
| cml2cmos | 32 | 44 | 100 |
| cmldiv2 | 22 | 52 | 94 |
| phaseinterp | 313 | 927 | 2,807 |

For these runs the interpolator was simulated from build/layout/phaseinterp.merged.spice, where `layout/merge_parallel.py` writes each set of parallel copies (same model, size, gate, body and source-drain pair, or the same plates) once with m. It has 313 device lines, like the schematic, and all 2,807 capacitors. A run of the pi bench at tt on the unmerged netlist (the previous revision of the unit) had not finished when signoff stopped it at 30 minutes.

The conv bench was run on the extracted cml2cmos and cmldiv2, with the interpolator's input transistors taken from its extracted netlist (`signoff sim signoff/easyquad.toml conv --corner C -j 2`, mismatch samples at tt only):

| Corner | -40 C | 27 C | 125 C | CPU (s) |
|---|---|---|---|---|
| tt | no edges | 49.83 to 51.47 % | 50.10 to 50.59 % | 261 |
| ss_hot | no edges | no edges | no edges | 48 |
| ff_cold | no value (periods 494.7 to 500.4 ps with the smallest swing) | 50.06 to 50.51 % | 50.57 to 51.05 % | 69 |

Of the 20 mismatch samples at tt, 2 had no edges. The CPU column covers the run's three temperatures and one more point at tt 27 C, and at tt also the 20 samples, about 10 CPU seconds a run, as on the schematics. The duty rows would be unmet on the drawn converters, so the converters keep their schematics in the benches. The extracted swing nodes carry 27 to 28 fF and the pair gates 34 to 37 fF, against the few femtofarads of gate load that the converter's sizes were chosen with, so its keepers hold the swing nodes. Swing keepers of 3/1 fixed tt and ff_cold in one trial but not ss_hot, so that change was not kept.

The pi bench (`signoff sim signoff/easyquad.toml pi --corner tt -j 2`) on the merged extraction of the repaired unit gave no value: CLKOUT had no edge for 668 input edges, and the run took 413 CPU seconds against a budget of 7 minutes a point. In a 4 ns run of the same deck the swing falls along the chain, from 0 to 1.25 V at mid1 to 0 to 0.56 V at mid2, and mid3 to mid5 stay at 0 V, so CLKOUT stays high. The wiring adds 55 to 78 fF to each middle node on top of the units and gates of the schematic, and the starved stages no longer finish an edge within half a period. Of that, 15 to 26 fF is coupling to the stage's own bottom-plate nets (bot, dum) around the capacitor arrays, and most of the rest comes from the channel tracks and their stubs. Every row of the pi bench therefore has no value on the drawn unit.

## Cells in the sign-off

No leaf cell has its layout key in signoff/easyquad.toml, so every bench simulates the schematics with their wire estimates, and signoff/quadcore.toml checks the drawing. The divider was tried with its key. The conv bench on the extracted divider with the converters' schematics (`signoff sim signoff/easyquad.toml conv --corner C -j 2`, each corner with its 20 mismatch samples) gave these duty cycles:

| Corner | -40 C | 27 C | 125 C | 20 samples |
|---|---|---|---|---|
| tt | 49.86 % | 50.30 % | 50.69 % | 48.60 to 51.91 % |
| ss_hot | 49.39 % | | 50.49 % | 48.41 to 52.57 % |
| ff_cold | 50.13 % | 50.36 % | 50.67 % | 48.57 to 51.55 % |

Each figure is the worst of the four converter outputs at that point. In a whole CI run of that revision, duty_mismatch read 52.04 % in sample 9 at tt, and the loop bench stopped at ss_hot because the detector did not clear on REF's first edge in the warm start's probe. That revision also carried the repaired interpolator and detector, so the cause was not isolated, and the divider keeps its schematic until it is.

## Layout fault

The fault `output_pfet_without_via` (tests/faults/output_pfet_without_via.patch) leaves out the via between the drain of cml2cmos's output pfet and the OUT track, so OUT rises through its keeper alone. Because no bench simulates the extracted converter yet, the fault is aimed at the LVS check of signoff/quadcore.toml (`fails = "lvs:cml2cmos"`), where the open drain is a net mismatch. A run on a configuration that simulated the extracted converters (the conv bench's duty at tt and 27 C) also caught it, at 23.17 % against 51.47 % on the clean copy, in 75 CPU seconds.

## Failures met on the way

- The kit's device procedures draw at the origin of the cell being edited, whatever the box, so every device was first drawn on top of every other. Each distinct device is now its own generated cell, placed with `getcell`.
- `load CELL -force` reads a cell that is already on disk, so a second run drew over the first. The script now deletes a cell's files before drawing it.
- Via pads of 0.32 um were 0.12 um apart at the 0.44 um pitch of a pfet's contacts (met1.2). The pads are 0.26 um across the row.
- The metal3 island that takes a MIM's top plate down lay closer than capm.11 allows to the capacitor. It now sits 1.4 um below the array.
- Fingers 10 um tall with taps only at the rows' ends failed the latch-up rules (LU.2, LU.3) in the middle of the wide banks. Each transistor now has its own tap strip, and a bank's fingers are at most 13 um; 40 um fingers had failed LU.2 again.
- With one slot per unit capacitor at the end of the row, the interpolator's middle nodes carried 93 to 104 fF of wiring and its bottom-plate nets up to 75 fF. Arrays on shared plates, placed beside their stage, and the ordering brought the middle nodes to 55 to 78 fF and bot1 to 37 fF in the present unit.
- The extracted converters missed the duty row in both directions as the row order changed: 45.6 % (I) with the schematic's order and 54.9 % with the first annealed order, at tt and 27 C. The mirror-loaded pairs' output nodes carried 17 and 12 fF in the first and 9 and 17 fF in the second, and duty moves by about 0.7 % per femtofarad of that difference. The mirror halves with twin tracks bring the pair to 10.1 and 9.6 fF.

## Open points

- The extracted converters stop at ss_hot and at -40 C, and the extracted interpolator gives no edge, so neither is simulated from its layout yet. Their layouts must carry much less wiring, or the converter's sizes must allow for it.
- Each device has a slot of its own along the row, so no N and P devices share an x position, and every pin reaches its track across the channel in metal2. The cells are therefore long and their nets carry more wiring than a layout that pairs the N and P devices of a gate. phaseinterp is 1,744 um long, and quadcore's aspect ratio is 34 to 1.
- The benches simulate the leaves' netlists, so the metal3 buses of quadcore (about 1.1 pF of its 24.0 pF of wiring) are in no bench.
- Antenna rules were not run.
