# cgm_bias

The cell holds four parts that share one power-down: a constant-gm core, a flat reference, a resistor ladder with a VMID buffer, and the VCK divider. The schematic is a first cut and has only been simulated at the typical corner, with start-up also run at ss_hot and ff_cold.

## Ports

| Port | Direction | Level at tt | Meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V, 0 | |
| PD | in | CMOS | high turns everything off |
| NBIAS | out | 0.817 V | gate of a diode nfet W=4 L=0.5 at 40 uA (constant-gm) |
| PBIAS | out | 0.564 V | gate of a diode pfet W=8 L=0.5 at 40 uA (constant-gm) |
| ICP_REF | inout | 0.483 V | sinks 15 uA (flat) from the pump's diode pfet |
| ITAIL_REF | inout | 0.564 V | sinks 100 uA (flat) from the oscillator's diode pfet |
| VMID | out | 0.797 V | buffered ladder tap, drives the filter preset |
| VLO, VHI | out | 0.549 V, 1.049 V | ladder taps, 1.25 pF each to VSS |
| NFLAT | out | 0.753 V | gate of a diode nfet W=4 L=0.5 at 20 uA (flat) |
| PFLAT | out | 0.649 V | gate of a diode pfet W=8 L=0.5 at 20 uA (flat) |
| VCK | out | 1.099 V | own divider with 5 pF to VSS |

Note that ICP_REF and ITAIL_REF sit about 1.3 V and 1.24 V below VDD, not 0.8 V, because pfet_01v8 needs that much Vsg at the receivers' sizes. The sinks stay saturated down to about 0.25 V.

## Design

- Core. MN1 (W=4 L=0.5) and MP2 (W=8 L=0.5) are the contract diodes themselves, so NBIAS and PBIAS need no further mirror. MN2 is four MN1 units over RS (res_high_po W=1.41 L=8.48, about 2.23 kOhm), trimmed in simulation to 40 uA. The square-law estimate gave 4 kOhm, which ran the core at 17.6 uA.
- Start-up. A weak pfet (W=0.42 L=20) holds node kick high until NBIAS rises, and kick drives MS3, which pulls PBIAS to VSS. PD turns the pull-up off and grounds kick.
- Flat reference. An nfet-input OTA forces the 0.8 V ladder tap across four 10 kOhm res_high_po units (W=1.41 L=42.215, the filter's resistor exactly) through MF1 (pfet W=10 L=2 x4), so the current is 16/36 of VDD over 40 kOhm, 20 uA at 1.8 V. MF2 and MF3 copy it into the NFLAT diode and into a long-channel nfet diode (nsink, four units of W=8 L=2). The nsink units set ICP_REF (3 units), ITAIL_REF (20 units) and the PFLAT sink (4 units). A 5 pF MIM from the OTA output to VDD is the dominant pole, which gives 62 degrees of phase margin at 32 MHz and 60 dB of loop gain (scratch loop-break run, tt).
- OTA and buffer tails come from their own wide diode (ntail, W=16 L=0.5 at 10 uA from PBIAS), because an NBIAS mirror needs 0.33 V and the tails only have 0.11 V.
- Ladder. 36 units of the same 10 kOhm resistor, 5 uA, with taps at 11 (VLO), 16 (0.8 V) and 21 (VHI) units. A pfet switch at the top opens in PD, which takes every tap to 0 V.
- VMID buffer. A five-transistor follower with an 80 uA tail drives VMID, because the filter needs about 41 pC within 2 us and the ladder gives 5 uA. Its offset is -2.1 mV against the tap.
- VCK. A separate 36-unit string with the tap at 22 units and 5 pF of MIM, so the divider's clock feed-through stays off the ladder.
- In PD every gate line is clamped off (NBIAS, NFLAT, nsink, ntail and VMID to VSS, PBIAS, PFLAT and the OTA output to VDD).

## Results

Figures below come from benches/cells/cgm_bias_tb.sp (operating points) and benches/cells/cgm_bias_startup.sp (transients) on xschem/cgm_bias.sch. Currents are read in a contract-sized mirror with its drain at 0.9 V, and in the diode pfet estimates of the pump (W=4 L=1) and the oscillator (W=20 L=0.5) for ICP_REF and ITAIL_REF.

Temperature at tt, 1.8 V (cgm_bias_tb.sp):

| Current (uA) | -40 C | 27 C | 125 C |
|---|---|---|---|
| NBIAS mirror | 32.2 | 40.5 | 50.9 |
| PBIAS mirror | | 40.0 | |
| NFLAT mirror | 21.0 | 20.4 | 19.3 |
| PFLAT mirror | 19.9 | 19.8 | 19.2 |
| ICP_REF | 14.97 | 14.80 | 14.21 |
| ITAIL_REF | 100.6 | 99.4 | 95.5 |
| Cell power (uW) | 443 | 509 | 590 |

Supply at tt, 27 C (cgm_bias_tb.sp):

| | 1.71 V | 1.80 V | 1.89 V |
|---|---|---|---|
| NBIAS mirror (uA) | 39.2 | 40.5 | 41.6 |
| NFLAT mirror (uA) | 19.4 | 20.4 | 21.4 |
| PFLAT mirror (uA) | 18.5 | 19.8 | 21.1 |
| ICP_REF (uA) | 13.93 | 14.80 | 15.66 |
| ITAIL_REF (uA) | 93.7 | 99.4 | 105.2 |
| VMID (V) | 0.7565 | 0.7971 | 0.8377 |
| VLO (V) | 0.5219 | 0.5494 | 0.5769 |
| VHI (V) | 0.9964 | 1.0489 | 1.1014 |
| VCK (V) | 1.0439 | 1.0989 | 1.1539 |
| Cell power (uW) | 458 | 509 | 558 |

ICP_REF divided by VDD stays within 0.9 % over the supply range, and it moves -4 % from 27 to 125 C with the resistor, which the filter resistor follows. With PD high at tt the cell draws 2.6 nA, NBIAS, NFLAT, VMID, VLO, VHI and VCK are below 0.3 mV, and PBIAS and PFLAT sit at VDD.

Start-up, time for each output to stay within 1 % of its final value (cgm_bias_startup.sp, the corner copies made by swapping the header in a scratch copy):

| Case | tt | ss_hot | ff_cold |
|---|---|---|---|
| 10 ns ramp, NBIAS / ITAIL_REF / VMID (us from 0) | 0.17 / 0.88 / 0.81 | 0.26 / 0.90 / 0.86 | 0.08 / 0.93 / 0.81 |
| 10 us ramp, ITAIL_REF (us after the ramp ends) | 0.11 | 0.13 | 0.10 |
| PD falls, NBIAS / ITAIL_REF / VMID (us after PD) | 0.19 / 0.88 / 0.80 | 0.25 / 0.93 / 0.85 | 0.07 / 0.95 / 0.80 |

At ss_hot the settled currents are NBIAS 50.5 uA, NFLAT 18.4 uA, ICP_REF 13.47 uA and ITAIL_REF 90.6 uA (535 uW), and at ff_cold 32.6, 21.9, 15.82 and 106.2 uA (488 uW). Both are what the supply and temperature of the corner predict. We also ran the start-up deck once with ss at -40 C and ff at 125 C, both at 1.71 V, from scratch headers, and the cell started in every case (ITAIL_REF within 1 % 1.3 us after PD at ss and -40 C).

## Failures met

- The first start-up device connected PBIAS to NBIAS. At ss, -40 C and 1.71 V it held both nodes near 0.62 V with 0.5 uA in the core, while the kick node stayed high. MS3 now pulls PBIAS to VSS instead.
- With the OTA and buffer tails mirrored from NBIAS, the buffer tail gave 59 uA for 94 uA expected, because it sat in triode. The tails now take the ntail diode.
- With 2.5 pF on three ladder taps, ITAIL_REF needed 3.5 us after PD, because the taps settle through tens of kilohms. The 0.8 V tap lost its capacitor and VLO and VHI have 1.25 pF each, which brings it to 0.9 us.
- The transient ammeter currents rang from point to point under trapezoidal integration (94.8 and 99.9 uA on alternate steps), which a gear run did not show. The transient decks set xmu=0.45.

## Open points

- ITAIL_REF now feeds the 75-unit tail mirror of lcvco (7.2 mA at tt), so the tank current carries every relative error of this sink. The crossing runs of this cell are in doc/notes/crossings.md.
- ICP_REF is 1.4 % low at tt because its node sits 0.16 V below the nsink diode. There is no headroom for a cascode at the receiver's Vsg.
- The VMID buffer takes 0.16 mW all the time, about a third of the cell. A PRESET-gated tail would need one more port.
- Kickback from the window comparators on VLO and VHI, supply rejection, noise and mismatch have not been simulated.
