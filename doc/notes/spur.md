# Spur bench

The spur bench (`benches/spur/spur.py`, bench `spur`) holds the reference spur rows, the comparator's input range and the timing hit of the window comparators' strobes. It runs on the schematics of cgm_bias, pfd, chargepump, loopfilter, lcvco with coil_pi and its divider load, and clkcomp, at the corner and temperature that signoff gives it.

## What it runs

1. Oscillator gain. lcvco with its real divider and converter load runs at VMID in bands 0, 16 and 31. The band nearest 4.0 GHz is guessed from 1/f², which is nearly linear in the code, and that band runs at VLO, VMID and VHI. If 4.0 GHz lies outside them, the neighbouring band is tried. The chosen band then runs 50 mV either side of its interpolated crossing, and a quadratic through those three points gives the lock voltage and the local Kvco there.
2. The varactor wells' capacitance on VCTRL, from an AC run of lcvco at the lock voltage, and the pump current and filter values from the loop bench's pump deck.
3. The locked core. cgm_bias, pfd, chargepump and loopfilter run with the wells' capacitance and the levels' 20 fF on VCTRL. REF and FB come from pulse sources with 100 ps edges behind 200 ohm and two kit inverters. The three comparators are wired as in easyquad_analog: the quadrature comparator on two 17 kohm, 0.2 pF sources at VDD/2 (the quaddet's last ladder stage), and the window comparators on VBUF against VHI and VLO of the cgm_bias ladder. STROBE_Q fires every 16 ns, 1.5 ns after a REF edge, because the logic's clock is REF divided by two. STROBE_W fires once. Both strobes come from a kit inverter behind 200 ohm.
4. The static phase offset. A first run with FB on REF gives the pump's net charge over one strobe period (from mid-cycle to mid-cycle, after one and a half REF cycles). FB is then moved by that charge over Icp, which is where the loop settles, because a closed loop brings the net charge per cycle to zero.
5. Two runs at the static offset, identical except that one strobes the window comparators once after the ripple window. They are separate runs of the same deck, so a mismatch sample gives both runs the same devices.
6. The comparator range. The three comparators, each behind 1 kohm per input, are strobed at 62.5 MHz with a 1 mV difference at input common modes of 0.45, 0.6, 0.75, 0.9 and 1.1 V. The sign alternates on every strobe and changes in the middle of the reset phase, so a comparator that holds its previous decision or decides late fails. Each output is read 1 ns before the next strobe.

## Figures

- `ref_spur_dbc`. The 125 MHz component of VCTRL (peak amplitude A) over one strobe period of the quiet run, after the line through the window's end points is taken off. The oscillator's peak phase deviation is Kvco A / fref, and at the 2 GHz outputs it is halved, so beta = Kvco A / (2 fref). Each sideband is 20 log10(beta / 2) below the carrier (narrowband FM). `half_ref_spur_dbc` is the same at 62.5 MHz, the rate of the strobes, and is printed only.
- `window_strobe_time_ps` (design review R9). Kvco / f times the running integral of the difference between the strobed and the quiet VCTRL after the strobe, at its largest, plus the peak timing error that the loop model gives for the charge that the strobe leaves on C1 and C2.
- `decision_failures`. Decisions of the three comparators that are wrong or missing, over the five common modes and both signs (30 in all).

## Results

All figures are from `signoff sim signoff/easyquad.toml spur -j 1` on the schematics, at every corner and temperature and with ten fixed-seed mismatch samples at tt and 27 C. Every row was met.

| Corner | Temp (C) | Band | Lock (V) | Kvco (MHz/V) | Static offset (ps) | 125 MHz ripple (uV) | Ref spur (dBc) | 62.5 MHz spur (dBc) | Charge left by STROBE_W (fC) | STROBE_W timing (ps) | Failed decisions |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 17 | 0.799 | 250 | -5.2 | 15.4 | -102.3 | -115.0 | 0.027 | 0.011 | 0 |
| tt | 27 | 17 | 0.810 | 256 | -5.6 | 36.6 | -94.5 | -111.0 | 0.093 | 0.023 | 0 |
| tt | 125 | 17 | 0.838 | 183 | 2.3 | 78.7 | -90.8 | -107.5 | 0.121 | 0.022 | 0 |
| ss_hot | -40 | 11 | 0.773 | 296 | -1.2 | 42.5 | -92.0 | -105.7 | 0.033 | 0.009 | 0 |
| ss_hot | 27 | 11 | 0.761 | 321 | -2.9 | 26.8 | -95.3 | -115.9 | 0.064 | 0.017 | 0 |
| ss_hot | 125 | 11 | 0.741 | 278 | -3.1 | 32.1 | -95.0 | -113.4 | -0.007 | 0.008 | 0 |
| ff_cold | -40 | 22 | 0.816 | 197 | 2.5 | 140.2 | -85.2 | -100.4 | 0.018 | 0.008 | 0 |
| ff_cold | 27 | 22 | 0.832 | 205 | 3.8 | 25.6 | -99.6 | -119.4 | 0.115 | 0.024 | 0 |
| ff_cold | 125 | 22 | 0.852 | 159 | -3.8 | 20.4 | -103.8 | -119.0 | 0.263 | 0.041 | 0 |

| Row | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| ref_spur | spur.ref_spur_dbc | -40 dBc | -85.2 dBc | ff_cold, -40 C |
| ref_spur_mismatch | spur.ref_spur_dbc | -40 dBc | -87.7 dBc (ten samples from -104.7) | tt, sample 1 |
| comparator_range (own) | spur.decision_failures | 0 | 0 | every point |
| window_strobe_time (own) | spur.window_strobe_time_ps | 0.2 ps | 0.041 ps | ff_cold, 125 C |

With mismatch, the static offset spreads from -21.5 to +14.0 ps and the STROBE_W timing from 0.020 to 0.026 ps. The comparators' own offsets make them miss up to 15 of the 30 decisions at 1 mV there, which is printed and not judged (see the clkcomp note for the offset).

The ripple is a spike of about 0.5 mV peak to peak, a few hundred picoseconds long, where the UP and DN pulses and the switch charge meet C2. Its 125 MHz component is tens of microvolts. The first run read a slow drift of VCTRL (the filter settling from the .ic over R C2) into the tone, so the line through the window's end points is now taken off.

## CPU time

The whole run took 873 CPU seconds for the nine points and ten samples, 46 s (0.77 CPU minutes) a point against the 0.7 of the plan. At tt and 27 C the six oscillator points took about 17 s, the three lock runs about 20 s (two of them 46 ns long) and the comparator range about 5 s. A point where the 1/f² guess misses the band pays three more oscillator points, which none of the nineteen did.

## Problems met

- Two copies of the locked core in one deck, one strobed and one quiet, halved the cost of the lock runs, but a mismatch sample gives each copy its own devices. The quiet copy then sat at its own static offset and the comparison read 0.45 to 3.1 ps of timing and up to 17 fC. The two runs are now separate runs of the same deck, which the same sample gives the same devices.
- The first static offset came from two runs at ±10 ps. The pump's slope is Icp per second of FB lag in each REF cycle, so one run at zero and the measured Icp give it, which saves a run.
- No band within 50 mV of VMID. With the repaired oscillator (band step 20 to 29 MHz, doc/notes/lcvco.md) the bench first looked for 4.0 GHz only 50 mV either side of VMID, about 11 MHz, and in 5 of the 10 mismatch samples at tt (CI, schematic) neither neighbouring band reached it. Fix: the band is chosen over the tracking window, and the slope is taken around its own crossing. The same samples then give -104.9 to -85.4 dBc (spur, tt, 10 samples, schematic, 43-unit pump).
