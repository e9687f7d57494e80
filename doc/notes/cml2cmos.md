# cml2cmos

The converter takes the divider's CML pair through two mirror-loaded differential pairs, one for the true path and one with the inputs swapped for the complement. Each pair drives a CMOS inverter (swinga, swingb), and a pair of cross-coupled keepers ties the two swing nodes together. An output inverter on each swing node drives OUT and its complement OUTB, and a second pair of keepers ties OUT to OUTB.

Both keeper pairs serve the duty cycle. A mirror-loaded pair rises through its mirror and falls through its input device, so its rising edge is late by the mirror delay. The complement path has the same late edge on the opposite transition, and the first keepers average the two. The output inverters rise through their pfets and fall through their nfets, so the ratio of the two sets OUT's crossing of VDD/2, and that ratio moves with process and temperature. The output keepers make OUT's rising edge coincide with OUTB's falling edge, so each edge of OUT is set by one pfet and one nfet transition and the ratio cancels to first order.

The inputs are AC-coupled. The divider's outputs sit near 1.5 V, and a pair at that common mode pulls its mirror output down only to about 1.1 V. Each input has a 200 fF MIM to the pair gates, biased to about 1.2 V by a res_high_po divider through 20 kOhm.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| INP, INN | in | CML from cmldiv2 (IP/IN or QP/QN) |
| NBIAS | in | constant-gm gate voltage, 10 uA per um at L = 0.5 um |
| OUT | out | CMOS clock, in phase with INP |

## Sizes

- Tails. Three NBIAS units of W = 10 um at L = 0.5 um per pair, 0.3 mA each at tt.
- Pairs W = 4 um and mirrors W = 4 um, two fingers, minimum length.
- Gate bias. The divider (res_high_po W = 0.35 um, L = 30 and 60 um) draws 20 uA and sets 1.19 V.
- First inverters pfet 7 um, nfet 2 um. Keepers on the swing nodes pfet 6 um, nfet 2 um.
- Output inverters pfet 12 um, nfet 4 um. Keepers on the outputs pfet 6 um, nfet 2 um.
- Estimates placed in the cell: 5 fF of wire on OUT and 5 fF on OUTB.

## Figures

The duty figures come from the conv bench (`benches/conv/conv.py`) on the schematics of cmldiv2, cml2cmos and cgm_bias. The divider is driven at 4.0 GHz by two sines of 0.425 V peak per side about 0.96 V, through 100 Ohm per side and the divider's own coupling. NBIAS and VCK come from the cgm_bias cell. The I and Q converters drive the input inverters of phaseinterp, taken from its netlist, the feedback converter drives tspcdiv16, and the dummy drives its 15 fF, each with the wire estimates of quadcore and easyquad_analog. Duty is measured at VDD/2 over six output periods from 10 ns, and every output is printed. `conv.duty_pct` is the output farthest from 50 %.

| Corner | −40 C | 27 C | 125 C |
|---|---|---|---|
| tt, 1.8 V | 49.86 to 49.95 % | 50.07 to 50.20 % | 50.44 to 50.59 % |
| ss, 1.71 V, res and cap high | 49.32 to 49.44 % | 49.66 to 49.83 % | 50.23 to 50.43 % |
| ff, 1.89 V, res and cap low | 49.92 to 50.00 % | 50.16 to 50.24 % | 50.48 to 50.56 % |

The nine points span 49.32 to 50.59 %, which is 49.96 % ±0.64 %, inside the 50 ±0.7 % that we aimed for. Duty rises with temperature at every corner, by 0.5 to 0.7 % from −40 to 125 C. The Q outputs sit 0.04 to 0.10 % below the I outputs.

The divider starts with I and Q up to 0.5 % apart in duty, and they meet with a time constant of about 5 ns (20 ns run at ss, −40 C, 1.71 V). The bench first measured from 2 ns and read 49.11 % at that point, against 49.32 % from 10 ns. We have not found which node holds the start-up offset.

With the kit's mismatch models, 20 fixed-seed samples at tt (27 C) give 48.92 to 51.60 % over all four outputs. The standard deviation is 0.47 % (I), 0.67 % (feedback), 0.66 % (Q) and 0.51 % (dummy).

At ff_cold the bench adds the oscillator's smallest swing, 0.34 V peak per side (0.68 V differential). That is code 31 at VCTRL 0.35 V at tt in the lcvco note. The same code gives 0.80 V with `lcvco_tb.sp` at ff, −40 C, 1.89 V with low res and cap, so the lower tt figure is used. The outputs hold 49.93 to 50.50 % there at the three temperatures.

| Quantity | tt | Run |
|---|---|---|
| Power, four converters | 10.1 mW (7.6 to 13.8 mW over the nine points) | conv bench, schematic |
| Delay, rising OUT, falling OUT | 186 ps, 187 ps | cml2cmos_tb.sp, tt, schematic |
| Rise time 20 to 80 %, fall time 80 to 20 % | 30.7 ps, 28.5 ps | cml2cmos_tb.sp, tt, schematic |

The conv bench takes 9.4 CPU seconds a point on average (0.16 minutes) and 7.4 s a mismatch sample, 3.9 CPU minutes in all for nine points and 20 samples. The design deck `cml2cmos_tb.sp` still uses a stand-in bias and an inverter as the next stage, and it reads 50.15 % (I) and 50.12 % (Q) at tt.

## Design failures met on the way

The conv bench figures in this list were measured from 2 ns, before the bench waited out the start-up offset.

- The first version had a single mirror-loaded pair. It reached 50.1 % at tt after trimming the first inverter, but its duty moved from 48.2 % at ss_hot to 51.2 % at ff_cold, because the mirror delay that the trim cancels at tt does not scale like the inverters. The true and complement pairs with keepers replaced it.
- The second version (keepers on the swing nodes only, one output inverter) gave 48.46 to 51.26 % over the corners in the conv bench with the real bias, lowest at ss_hot 125 C and highest at ff_cold −40 C. The spread followed the output inverter's p/n ratio. Keepers on OUT and OUTB brought ss_hot 125 C and ff_cold −40 C to 49.5 to 50.0 %.
- That version then read 48.4 % at ss −40 C. The keepers make OUT cross OUTB at the same moment, but with a weak pfet that crossing sits below VDD/2. Output inverters of 12/4 instead of 6/2.4 steepen the edges and brought it to 49.4 %.
- With the first-cut sizes (first inverters 3.5/1, keepers 3/1, 0.2 mA tails) ten mismatch samples at tt spread from 48.6 to 51.6 %, and the version with output keepers still fell to 48.2 % in one of six. I and the feedback converter read the same divider output and still differed by up to 2.2 % in one sample, so the converters were the source. Doubling the first inverters and keepers, and a third tail unit, brought the deviation to 0.5 to 0.7 %. Larger pairs and mirrors (8/0.3) did not help, probably because their larger capacitance slows the stage node.
- Keepers of 7/2 against first inverters of 3.5/1 latch, and the divider's outputs no longer reach OUT.

## Open points

- The four converters draw 10.1 mW at tt against the 6 mW of the power budget, 4.3 mW of it in the tails. The chip's total stays within its limit, but the budget line must be revised or the tails cut back once the quad bench shows how much mismatch the trim absorbs.
- The start-up offset between I and Q costs the bench 10 ns of its run. Its source has not been found.
- The 186 ps delay is long, but the four converters are identical, so it cancels between I and Q.
