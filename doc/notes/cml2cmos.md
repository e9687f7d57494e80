# cml2cmos

The converter takes the divider's CML pair through two mirror-loaded differential pairs, one for the true output and one with the inputs swapped for the complement. Each pair has its own NBIAS tail and drives a CMOS inverter. The two inverter outputs (swing, swingb) are tied together by a pair of cross-coupled inverters, and a second inverter drives OUT. An identical inverter on swingb keeps the two sides equally loaded.

The cross-coupled keepers are what hold the duty cycle. A mirror-loaded pair rises through the mirror and falls through the input device, so its rising edge is late by the mirror delay, and that delay moves with the corner. The complement pair has the same late edge on the opposite transition, and the keepers average the two, so the error common to both sides cancels.

The inputs are AC-coupled. The divider's outputs sit near 1.5 V, and a pair at that common mode pulls its mirror output down only to about 1.1 V, which no inverter reads reliably. Each input has a 200 fF MIM to the pair gates, biased to about 1.2 V by a res_high_po divider through 20 kOhm.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| INP, INN | in | CML from cmldiv2 (IP/IN or QP/QN) |
| NBIAS | in | constant-gm gate voltage, 10 uA per um at L = 0.5 um |
| OUT | out | CMOS clock, in phase with INP |

## Sizes

- Tails. Two NBIAS units of W = 10 um at L = 0.5 um per pair, 0.2 mA each.
- Pairs W = 4 um and mirrors W = 4 um, two fingers, minimum length.
- Gate bias. The divider (res_high_po W = 0.35 um, L = 30 and 60 um) draws 20 uA and sets 1.19 V, which leaves the tails 0.28 V of drain voltage at tt. With the first bias of 0.98 V the tails sat at 0.10 V, in triode, and carried 0.21 mA instead of 0.3 mA.
- First inverters pfet 3.5 um, nfet 1 um. Keepers pfet 3 um, nfet 1 um. Output inverter pfet 6 um, nfet 2.4 um. The pfet of the first inverter and the nfet of the output inverter were trimmed to centre the duty cycle at tt.
- Estimate placed in the cell: 5 fF of wire on OUT.

## Figures

All figures are from cml2cmos_tb.sp with the schematic (xschem/cml2cmos.sch). Four converters (I path, feedback path, Q path, Q dummy) are driven by cmldiv2 (xschem/cmldiv2.sch) at 4.0 GHz, with the tank emulated as in the cmldiv2 note (0.5 V peak per side through 100 Ohm). Each OUT is loaded by an estimate of the next stage, 10 fF plus an inverter of pfet W = 2 um and nfet W = 1 um at L = 0.15 um, because the interpolator and TSPC inputs do not exist yet. Duty is measured at VDD/2 on the fourth output period after 12 ns, and delay from the divider's differential zero crossing to OUT at VDD/2.

| Quantity | tt | ss_hot | ff_cold |
|---|---|---|---|
| Duty cycle, I path | 50.24 % | 48.77 % | 51.24 % |
| Duty cycle, Q path | 50.22 % | 48.73 % | 51.22 % |
| Delay, rising OUT | 178 ps | 222 ps | 148 ps |
| Delay, falling OUT | 180 ps | 216 ps | 154 ps |
| Rise time, 20 to 80 % | 38.9 ps | 46.3 ps | 33.2 ps |
| Fall time, 80 to 20 % | 31.4 ps | 43.1 ps | 24.8 ps |
| Current per converter | 0.75 mA | 0.71 mA | 0.79 mA |
| Power, four converters | 5.40 mW | 4.83 mW | 6.01 mW |

The power budget of 6 mW for the four converters holds at tt. The duty figures have no mismatch in them. The tt duty is within 50 +/- 1 %, and the ss_hot and ff_cold figures are within 48 to 52 % but not within 50 +/- 1 %.

## Design failures met on the way

- The first version had a single mirror-loaded pair. It reached 50.1 % at tt after trimming the first inverter, but its duty moved from 48.2 % at ss_hot to 51.2 % at ff_cold, because the mirror delay that the trim cancels at tt does not scale like the inverters. Its unequal input loading (diode side against output side) also skewed the divider's own I waveform by 0.3 %. The true and complement pairs with keepers replaced it.
- With keepers at half the first inverter's strength the corner spread stayed at 2.1 %. Keepers as strong as the first inverter brought it to about 1.3 % before the output inverter was re-centred.

## Open points

- The corner spread is still about 2.5 % from ss_hot to ff_cold. Most of it comes from the output inverter's trip point against the slope of swing, and faster first inverters or a keeper pair on OUT are the next things to try.
- The 180 ps delay is long, but the four converters are identical, so it cancels between I and Q.
