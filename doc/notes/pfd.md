# pfd

The detector is two dynamic resettable flip-flops with D tied high, one clocked by REF and one by FB, and a reset taken from both of them. In each flip-flop the node A is precharged while the clock is low and cleared by RST. On the rising clock edge the stacked pull-down (MN2, MN3) discharges YB when A is still high, and YB is restored through MP3 when A is cleared. YB is split into the true phase by an inverter and the complementary phase by an always-on pass gate of about the same delay, and each phase goes through one output driver. A weak cross-coupled pair between the two outputs keeps them complementary.

The reset is a NOR of the two YB nodes, so RST rises one gate after both flip-flops have fired. The delay of that loop (NOR, A, YB, output) is the reset delay. It gives pulses of 130 to 210 ps at zero phase error without a separate delay line, long enough for the pump switches to settle, so there is no dead zone.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| REF | in | 125 MHz reference, CMOS levels |
| FB | in | 125 MHz feedback from the TSPC divider |
| UP, UPB | out | gates of the pump's p steering pair (UPB on VCTRL side) |
| DN, DNB | out | gates of the pump's n steering pair (DN on VCTRL side) |

## Output timing for the steering switches

The pump's switches do not switch at VDD/2. The p switch conducts only when its gate is about 0.3 V above ground, and the n switch only when its gate is within about 0.5 V of VDD, because the common source nodes sit near VCTRL plus or minus one gate-source voltage. The output drivers are therefore skewed:

- UP and UPB use equal p and n widths, so the falling edge leads and the pair crosses low (0.56 V). One p switch turns on before the other turns off.
- DN and DNB use a strong pull-up and a weak pull-down, so the pair crosses high (1.51 V) with the same make-before-break effect.
- The restore device MP3D on the FB side is 5 um against 6 um on the REF side. This lengthens DN slightly so that the charge through the n switch equals the charge through the p switch at zero phase error.

As a result the 50 % widths of UP and DN differ (130 ps and 209 ps), while the charge each switch passes is balanced. The figure that matters is the net charge in the pump's dead-zone run, which is in the chargepump note.

## Figures

All rows are from `benches/cells/pfd_tb.sp` with `pfd.sch` loaded by `chargepump.sch` and `loopfilter.sch`, clocks through 200 ohm and two inverters. Delays and widths are at VDD/2 on the second REF cycle.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| REF to UP rise (ps) | 129 | 170 | 102 |
| FB to DN rise (ps) | 97 | 130 | 74 |
| FB to RST rise, zero error (ps) | 119 | 154 | 93 |
| UP width, zero error (ps) | 130 | 164 | 99 |
| DN width, zero error (ps) | 209 | 269 | 162 |
| UP width / DN width, REF leading 100 ps (ps) | 219 / 193 | 248 / 248 | 191 / 149 |
| UPB fall before UP rise (ps) | 21 | 26 | 18 |
| UPB rise after UP fall (ps) | 28 | 33 | 25 |
| DNB fall after DN rise (ps) | 44 | 63 | 33 |
| DNB rise before DN fall (ps) | 36 | 53 | 24 |
| UP/UPB crossing (V) | 0.56 | 0.55 | 0.58 |
| DN/DNB crossing (V) | 1.51 | 1.47 | 1.56 |
| Supply power at 125 MHz, zero error (uW) | 85 | 79 | 92 |
| UP / DN high, REF 125 MHz against FB 100 MHz (%) | 54.9 / 1.9 | 55.1 / 2.4 | 54.7 / 1.4 |

The ss_hot and ff_cold columns come from the same deck with the corner header swapped. They were a quick check and nothing was changed for them.

## Failures met on the way

- The first version reset through a NAND of the outputs and three inverters, with a 1 um restore device. The minimum pulse was 350 to 400 ps, mostly the slow restore of YB and the chain. We replaced the NAND and chain by a NOR on the YB nodes and widened MP3 to 6 um, which gave about 150 ps.
- With symmetric drivers crossing at mid-rail, the net charge at zero error was +2.9 fC (static phase offset -13 ps). The p steering pair was briefly off on every edge, and the p switch passed more charge than the n switch. The skewed drivers and the 5 um MP3D above brought the offset to -0.8 ps.
