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

## On its extraction

The converter is drawn (doc/notes/layout.md) but not keyed, because the conv bench on its extraction misses both duty rows. We looked for the cause of the spread at tt, 27 C, in plain ngspice reruns of the bench's own deck (as `signoff sim` writes it), with signoff's `.spiceinit`, the kit's mismatch switch on and seeds 1 to 20. These reruns reproduce the bench's figures on the extraction (44.23 to 54.46 %). The divider is extracted in every case.

| Converters | σ I, feedback, Q, dummy (%) | Range (%) |
|---|---|---|
| schematic, 5 fF estimates | 0.76, 0.66, 0.61, 0.57 | 48.11 to 51.28 |
| extracted devices, no extracted capacitors | 0.85, 0.81, 0.67, 0.86 | 48.30 to 52.01 |
| schematic devices with the extracted capacitors | 1.82, 1.73, 1.62, 1.40 | 44.67 to 53.06 |
| extracted | 2.00, 1.92, 1.61, 2.16 | 44.23 to 54.46 |

The extracted devices have the schematic's W and L. The pairs and mirrors (W = 4 um, nf = 2) come out as two devices of 2 um, and each tail (W = 10 um, m = 3) as three devices of 10 um, every one with its own draw. The kit scales the threshold mismatch with 1/sqrt(l·w·mult), where w is the total width and nf does not enter, so two fingers of 2 um average to the σ of one 4 um device. Only the nfet's narrow-device factors differ, which gives 7.9 mV for the two fingers against 6.9 mV for the whole pair device. The resistors come out as res_high_po_0p35 of the same lengths, and no device is split or has another length. The draws therefore add about a fifth to the spread, and the extracted capacitance multiplies it by about 2.5.

To see where, each gate of the I converter was moved by 10 mV in turn (nominal tt, 27 C). The pairs and mirrors carry 87 % of the variance on the extraction, and the duty moves by 0.94 % for 10 mV on the true-path pair device (both fingers) against 0.34 % on the schematic. The differential signal at the pair gates crosses at 8.1 mV/ps on the extraction against 12.4 mV/ps on the schematic, and the divider's outputs at 9.1 against 13.2 mV/ps. By our estimate each converter input loads its divider output with about 28 fF instead of about 10 fF, because net2 and net3 carry about 20 fF of wiring besides the 10.5 fF to INP and INN (7 fF of it to VSS). The slower input explains a factor of 1.5. The rest comes from the slower stages behind it: the pair output crosses the first inverter's threshold at 8 to 11 mV/ps instead of 16 to 19 mV/ps, and OUT follows the input crossing by about 270 ps instead of 190 ps, more than half a period, which leaves the nodes no time to settle between edges.

The same reruns weigh the input wiring, as the duty change for 10 mV on the true-path pair of the trial k3t5 below: 0.66 % as extracted, 0.55 % with the extracted capacitors on net2 and net3 halved and 0.45 % with them removed. Removing the 2 fF between OUT and net2 leaves it at 0.65 % and lowers the duty by 0.3 %.

### Resize trials

Each trial was drawn by layout/draw.py and extracted by `signoff extract signoff/quadcore.toml cml2cmos` (DRC zero), then run in the reruns above: ss_hot at -40 C, tt at 27 C, both nominal, and the duty change of the I converter for 10 mV on its true-path pair. Ten seeds give the pooled σ of the four outputs where it was run.

| Trial | Change | ss_hot -40 C (%) | tt 27 C (%) | 10 mV on the pair (%) | σ, 10 seeds (%) |
|---|---|---|---|---|---|
| present | | stops | 49.78 to 50.22 | 0.94 | 1.78 |
| t4 | four tail units | switches | 49.83 to 50.08 | | 1.57 |
| p8 | pairs 8 um in four fingers | stops | 50.38 to 50.78 | | 2.25 |
| m8 | mirrors 8/0.3 | stops | 49.96 to 50.47 | | 3.23 |
| k3 | swing keepers 3/1 | switches | 49.42 to 49.73 | | 1.48 |
| k3t4 | k3 and four tail units | 46.28 to 46.53 | 49.03 to 49.31 | 0.79 | 1.23 |
| k1t4 | swing keepers 1/0.42, four tail units | 43.83 to 44.41 | 48.15 to 48.48 | 0.77 | |
| k3t4s | k3t4 with pairs and mirrors 2 um | stops | 46.03 to 46.51 | 0.90 | |
| k3t5 | k3 and five tail units | 45.95 to 46.14 | 48.66 to 48.94 | 0.66 | |
| i10t4 | first inverters 10/3, four tail units | 46.98 to 47.04 | 49.59 to 49.79 | 0.78 | |
| k45t4 | swing keepers 4.5/1.5, four tail units | 47.01 to 47.25 | 49.55 to 49.77 | 0.75 | |
| k45t5 | swing keepers 4.5/1.5, five tail units | 47.14 to 47.32 | 49.41 to 49.59 | 0.85 | |
| k45t4, turned MIMs | net2 and net3 on the top plates | 47.03 to 47.22 | 49.57 to 49.79 | 0.74 | |
| k45t4, 98 fF MIMs | MIMs 7 um x 7 um | 47.37 to 47.63 | 49.50 to 49.84 | 0.84 | |
| k45t4p6 | k45t4 with pairs of 6 um | 47.55 to 48.03 | 49.82 to 50.03 | 0.77 | |
| k45t5p6 | k45t4p6 with five tail units | 48.11 to 48.74 | 49.65 to 49.85 | 0.74 | 1.26 |
| k45t5p8 | k45t5 with pairs of 8 um in two fingers | 67.68 to 67.96 | 49.84 to 50.05 | 0.81 | |

Where the ss_hot -40 C column says only "switches", that run read its duty at 0.9 V instead of VDD/2 and its figure is not given. We did not look into why k45t5p8 reads 68 % at ss_hot -40 C. Larger pairs or mirrors slow the stage and widen the spread. Weaker swing keepers and more tail current make the converter switch at ss_hot -40 C and narrow the spread, but the weaker keepers average the two paths less, and ss_hot -40 C reaches 48 % only with wider pairs and five tail units (k45t5p6). Turning the MIMs moves their plate wiring from net2 to INP and changes nothing, and smaller MIMs lower the load but also the signal at the gates.

Trial k45t4 was run in the whole conv bench on the extraction (a copy of signoff/easyquad.toml with a layout key for cml2cmos, `signoff sim COPY conv --corner C -j 1`).

| Corner | -40 C | 27 C | 125 C | 20 samples |
|---|---|---|---|---|
| tt | 49.07 % | 49.50 % | 50.29 % | 46.74 to 52.36 %, 11 outside, σ 1.29 to 1.55 % |
| ss_hot | 47.01 % | 48.03 % | 49.02 % | 40.84 to 55.96 %, 19 outside, σ 3.05 to 3.77 % |
| ff_cold | 49.26 % | 49.73 % | 50.48 % | 2 of 20 with 6 rising edges after 18 ns |

It misses duty at ss_hot -40 C and duty_mismatch at tt, where the row binds, so the schematic keeps its sizes. Its samples also spread widely at ss_hot, and two ff_cold samples give no value. Against the present drawing it switches at ss_hot -40 C and in every ss_hot sample, and the tt samples narrow from σ 1.6 to 2.2 % to 1.3 to 1.5 %. On the schematic the same trial gave 48.84 % at ss_hot -40 C against 49.32 % (conv bench, ss_hot, schematic). The four converters draw 12.9 mW at tt and 27 C on the extraction (9.8 to 17.5 mW over the nine points). The corner runs took 291 (tt), 311 (ss_hot) and 320 (ff_cold) CPU seconds, user and system, 15.4 minutes in all against 9 in the plan.

The last trial, k45t5p6, holds the duty row at the nine points on the extraction (conv bench as above with `--samples 0`): 48.11 % at ss_hot -40 C to 50.45 % at ff_cold 125 C. Its four converters draw 14.5 mW at tt and 27 C (13.3 to 19.9 mW over the nine points). Its ten seeds at tt spread from 46.88 to 52.10 % (σ 0.88 to 1.41 % per output, 2 of 10 samples outside), so it misses duty_mismatch as well and was not run on the schematic.

Resizing alone does not reach the duty_mismatch row. The input-referred offset of the pairs and mirrors would have to fall to about half at an unchanged input capacitance, or the signal at the gates would have to cross about twice as fast. The options left are a converter input that loads the divider less than the AC-coupled pair with its bias resistor and about 20 fF of wiring, or a trimmed duty, as the quadrature loop trims the phase.

## Design failures met on the way

The conv bench figures in this list were measured from 2 ns, before the bench waited out the start-up offset.

- The first version had a single mirror-loaded pair. It reached 50.1 % at tt after trimming the first inverter, but its duty moved from 48.2 % at ss_hot to 51.2 % at ff_cold, because the mirror delay that the trim cancels at tt does not scale like the inverters. The true and complement pairs with keepers replaced it.
- The second version (keepers on the swing nodes only, one output inverter) gave 48.46 to 51.26 % over the corners in the conv bench with the real bias, lowest at ss_hot 125 C and highest at ff_cold −40 C. The spread followed the output inverter's p/n ratio. Keepers on OUT and OUTB brought ss_hot 125 C and ff_cold −40 C to 49.5 to 50.0 %.
- That version then read 48.4 % at ss −40 C. The keepers make OUT cross OUTB at the same moment, but with a weak pfet that crossing sits below VDD/2. Output inverters of 12/4 instead of 6/2.4 steepen the edges and brought it to 49.4 %.
- With the first-cut sizes (first inverters 3.5/1, keepers 3/1, 0.2 mA tails) ten mismatch samples at tt spread from 48.6 to 51.6 %, and the version with output keepers still fell to 48.2 % in one of six. I and the feedback converter read the same divider output and still differed by up to 2.2 % in one sample, so the converters were the source. Doubling the first inverters and keepers, and a third tail unit, brought the deviation to 0.5 to 0.7 %. Larger pairs and mirrors (8/0.3) did not help, probably because their larger capacitance slows the stage node.
- Keepers of 7/2 against first inverters of 3.5/1 latch, and the divider's outputs no longer reach OUT.
- On its extraction the converter spread three times as wide as on the schematic at tt (σ 1.6 to 2.2 %). The extracted fingers have their own draws, which adds about a fifth. The rest is the wiring, which slows the signal at the pair gates from 12.4 to 8.1 mV/ps and the stages behind them. The resize trials narrow it to σ 0.9 to 1.5 % at best (see "On its extraction").

## Open points

- The four converters draw 10.1 mW at tt against the 6 mW of the power budget, 4.3 mW of it in the tails. The chip's total stays within its limit, but the budget line must be revised or the tails cut back once the quad bench shows how much mismatch the trim absorbs.
- The start-up offset between I and Q costs the bench 10 ns of its run. Its source has not been found.
- The 186 ps delay is long, but the four converters are identical, so it cancels between I and Q.
