# cmldiv2

The divider is two resistor-loaded CML latches in a loop, after the conventional CML latch of *Design of an Integrated Fractional Frequency Divider Circuit* (section 4.3.2) but with an NBIAS tail under each latch. The master tracks while CKP is high and drives IP/IN. The slave tracks while CKN is high, so QP/QN lag I by a quarter of the output period. The master's data inputs are crossed (QN into the pair that pulls IN), which closes the loop with one inversion.

The clock inputs are AC-coupled, because the tank sits near 0.6 V and the clock pair needs its gates near VCK. Each side has a 300 fF MIM to the clock gates and a 20 kOhm res_high_po to VCK.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| CKP, CKN | in | 4.0 GHz from the tank, common mode about 0.6 V |
| NBIAS | in | constant-gm gate voltage, 10 uA per um at L = 0.5 um |
| IP, IN | out | I at 2.0 GHz, master output |
| QP, QN | out | Q at 2.0 GHz, slave output |
| VCK | in | clock common mode, about 1.10 V from cgm_bias |

## Sizes

- Tail. Twelve NBIAS units of W = 10 um at L = 0.5 um per latch, 1.2 mA each, 2.4 mA in all (4.3 mW, against 5.4 mW).
- Load. res_high_po W = 2.85 um, L = 3.1 um, about 500 Ohm, so the swing is 0.6 V per side.
- Pairs at minimum length: clock W = 16 um, data W = 12 um, hold (cross-coupled) W = 16 um, all two fingers. The hold pair is wider than the data pair to keep the regeneration gain above one in the overlap of the two clock phases.
- Coupling. The 300 fF MIM is about five times the clock gate load, and with 20 kOhm the high-pass corner is near 30 MHz.
- Estimates placed in the cell until it was drawn: 5 fF on each clock input for the MIM bottom plate and 10 fF of wire on each output. The figures below were taken with them; the benches now use the extraction.

## Figures

Every figure below is from the schematic (xschem/cmldiv2.sch) with each output loaded by two cml2cmos instances (xschem/cml2cmos.sch). The tank is emulated by two sinusoids about 0.6 V, 0.5 V peak per side, through 100 Ohm per side. NBIAS comes from a diode-connected nfet W = 4 L = 0.5 at 40 uA, and VCK from a 1.10 V source behind 10 kOhm with 2 pF.

| Quantity | Value | Run |
|---|---|---|
| Divide range, 0.5 V peak | 0.3 to 10 GHz | cmldiv2_range.sp, tt |
| Divide range, 0.3 V peak | 0.5 to 10 GHz | cmldiv2_range.sp, tt |
| Output at 4.0 GHz in | 2.000 GHz | cmldiv2_tb.sp, tt |
| I to Q phase | 89.94 degrees | cmldiv2_tb.sp, tt |
| Output levels (IP, single-ended) | 1.114 to 1.832 V, mean 1.505 V | cmldiv2_tb.sp, tt |
| Supply current | 2.38 mA (4.28 mW) | cmldiv2_tb.sp, tt |
| Clock input, per side at 4 GHz | 40.2 fF in parallel with 22.6 kOhm | cmldiv2_tb.sp, tt |

A point of the range counts as dividing when I and Q both run at half the input frequency within 1 % and I swings at least 0.5 V peak to peak differentially. Below the range the slow clock crossing lets the loop toggle more than once per input cycle. At 12 GHz the loop still divides but the swing has fallen to 0.48 V (0.5 V drive) and 0.42 V (0.3 V drive). The sweep points are 0.2, 0.3, 0.4, 0.5, 0.7, 1, 2, 4, 6, 8, 10, 12 and 14 GHz.

The output high level overshoots VDD by about 30 mV because the clock couples through the drain overlap. The clock input figure is the fundamental of the current into CKP over sixteen input periods, divided by the fundamental of the voltage at CKP, so it includes the 5 fF bottom-plate estimate and the clock gates seen through the coupling MIM.

## Corners

We ran cmldiv2_tb.sp once at each of the other two corners, with no change to the design.

| Corner | Output | I to Q | IP levels | Current | Clock input |
|---|---|---|---|---|---|
| ss_hot | 2.000 GHz | 89.93 degrees | swing 0.65 V, mean 1.43 V | 2.18 mA | 40.9 fF, 18.3 kOhm |
| ff_cold | 2.000 GHz | 89.94 degrees | swing 0.77 V, mean 1.59 V | 2.48 mA | 38.5 fF, 28.7 kOhm |

The divide range was not run at ss_hot or ff_cold.

The conv bench runs the divider from the cgm_bias cell at all nine points of the sign-off, with its converters and their next stages, and fails if any output period strays more than 1 % from 500 ps. It divided at every point and in every mismatch sample (cml2cmos note). The runs at the crossings of the ranges are in crossings.md.

## Design failures met on the way

- The first sizing (1.4 mA per latch, 360 Ohm loads, hold pair W = 8 um) divided for two output cycles and then settled to IP = IN. We estimate from the operating point that the hold pair ran at about 0.3 V overdrive, so its gain with 360 Ohm was near one, and the slave's next transition leaked into the master during the slow sinusoidal clock crossing. We raised the load to 500 Ohm and doubled the hold pair, and cut the tail to 1.2 mA to stay in budget.
- The testbench first started the loop with an .ic on the outputs. That charged the converters' coupling capacitors and left a slow offset that showed up as a 0.4 % duty difference between I and Q. A 10 fC current pulse into IP now starts the loop from its symmetric operating point.

## Open points

- The clock pair's source sits at 0.19 V at the operating point with VCK = 1.10 V, just above the tail mirror's saturation voltage (0.17 V). A VCK near 1.25 V would give the tail about 0.15 V of margin. It still divides at ss_hot.
- The MIM model has no bottom-plate capacitance. The schematic carried a 5 fF estimate for it on CKP and CKN and 10 fF of wiring on each output until the cell was drawn; the benches now simulate the cell from its extraction, and the schematic has no estimates left (doc/notes/layout.md).
