# lcvco and coil_pi

## Design

The oscillator is an NMOS cross-coupled pair fed from a pfet tail at the coil's centre tap. The coil (coil_pi) connects OUTP, OUTN and CT outside the cell. Frequency is set by a 5-bit switched MIM bank and a pair of pfet_01v8 varactors whose wells are driven by VCTRL.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| VCTRL | in | varactor wells, frequency rises with VCTRL |
| B4 B3 B2 B1 B0 | in | bank code, CMOS levels, a higher code adds capacitance |
| ITAIL_REF | in/out | cgm_bias sinks 100 uA out of this node, held by the diode MREF |
| OUTP, OUTN | in/out | tank nodes, to the coil ends and the divider's coupling capacitors |
| CT | in/out | tail drain, to the coil's centre tap |

coil_pi has ports P N CT VSS. It is two 0.5 nH halves with 1.26 ohm each, so the coil is 1 nH from P to N with Q 10 at 4 GHz, and 50 fF from each end to VSS as an estimate of the winding's substrate capacitance. The halves are not coupled. Because the loss is a series resistance, Q falls with frequency (9.1 at 3.65 GHz), which makes the low end of the bank the hardest case for start-up.

What sets each size:

- MREF and MTAIL are pfets at L = 1 for flicker noise. MTAIL is 40 copies of MREF's unit, 4.0 mA. They are wide (Vdsat 0.25 V) because the lifted tank leaves MTAIL only 0.59 V at the DC point. CREF (0.8 pF) filters the mirror gate. ITAIL_REF sits at 0.53 V at tt (0.54 V at ss_hot, 0.55 V at ff_cold), so the sink in cgm_bias must work down to about 0.5 V.
- The pair is 112 fingers of 5/0.25 per side. In this PDK nfet_01v8 has a threshold near 0.76 V at tt with the source lifted, so at 2 mA per device the pair sits at Vgs 0.81 V, an overdrive of about 0.05 V, with gm 35 mS. L = 0.25 keeps gds to about a third of its value at L = 0.15. A wider pair gains little gm (the device is close to weak inversion) and its capacitance comes out of the bank's budget.
- RLIFT (res_high_po, 20/5, about 100 ohm) sits between the pair's sources and VSS and raises the tank common mode by 0.4 V. The tank is at 1.21 V at the DC point and about 0.95 V averaged while oscillating. CLIFT (2 pF) shorts the ripple at twice the oscillation frequency.
- The varactors are ten 10.8/0.5 pfets per side, gate on the tank, well on VCTRL, source and drain on VSS. With source and drain at VSS the channel cannot invert, so the C-V curve falls monotonically from accumulation into depletion as VCTRL rises. The lift puts the steepest part near VCTRL 0.78 V. The finger width of 10.8 um sets Kvco so that it stays inside 170 to 250 MHz/V over the tracking window.
- A bank unit is two 4.85 x 4.85 MIM capacitors (50 fF each), a 24/0.15 nfet switch (37 ohm) and two 51 kohm res_high_po that bias the plates from the inverted bit. Bit k is 2^k units, so the weights stay binary. The unit adds 19 fF of differential capacitance, about 23 MHz at 4 GHz.
- CFIX (0.13 pF MIM across the tank) trims the band plan. CWP and CWN (20 fF each) are wire estimates.

## Testbench

Both decks load the tank with the real cmldiv2 as it netlisted on this run, whose own outputs carry a 20 fF estimate of two cml2cmos inputs each. The bias nets are emulated as the bias contract gives them: 100 uA sunk from ITAIL_REF, NBIAS from a W 4 / L 0.5 diode fed with 40 uA, and VCK at 0.611 VDD through 10 kohm with 2 pF. VCTRL comes through 1 kohm with the filter's C2 (2.5 pF), and the band bits through 1 kohm each. A 100 ps, 200 uA current pulse across the tank starts it. The transient uses trap with a 4 ps maximum step (at least 55 steps per cycle) and runs 16 ns. The frequency is the mean of 12 periods from 12 ns, and the divider output period is checked against it on every point.

- `benches/cells/lcvco_tb.sp`: start-up loop gain in code 31, VCTRL capacitance, and codes 0, 8, 16, 24, 31 at VCTRL 0.35, 0.8 and 1.35 V.
- `benches/cells/lcvco_sweep.sp`: codes 16, 17 and 18 from VCTRL 0.35 to 1.35 V in 50 mV steps.

The loop gain is gm·Rp/2. gm is that of one pair device at the DC operating point. Rp comes from an AC run of the complete cell at the same point, where the differential admittance at its zero-phase frequency is Re(Y) = 1/Rp − gm/2.

## Results at tt

All runs are schematic (xschem/lcvco.sch, xschem/coil_pi.sch), corner tt (1.8 V, 27 C).

Bank at both ends of the control range (`lcvco_tb.sp`):

| Code | f at VCTRL 0.35 V (GHz) | f at 0.8 V (GHz) | f at 1.35 V (GHz) | Differential peak at 0.8 V (V) |
|---|---|---|---|---|
| 0 | 4.345 | 4.446 | 4.552 | 0.97 |
| 8 | 4.134 | 4.229 | 4.325 | 0.91 |
| 16 | 3.943 | 4.032 | 4.121 | 0.85 |
| 24 | 3.768 | 3.849 | 3.934 | 0.79 |
| 31 | 3.628 | 3.700 | 3.783 | 0.72 |

The bank spans 3.628 to 4.552 GHz. Every point divided by exactly two in cmldiv2.

Bands nearest 4.0 GHz (`lcvco_sweep.sp`):

| Code | 4.0 GHz at VCTRL (V) | Range 0.35 to 1.35 V (MHz) | Range 0.55 to 1.05 V (MHz) | Kvco at 0.55 / 0.8 / 1.05 V (MHz/V) |
|---|---|---|---|---|
| 16 | 0.668 | 177.6 | 112.7 | 200 / 241 / 180 |
| 17 | 0.767 | 176.1 | 112.1 | 198 / 241 / 179 |
| 18 | 0.864 | 174.7 | 111.6 | 197 / 240 / 177 |

Code 17 is the band nearest 4.0 GHz at VCTRL 0.8 V (4.008 GHz). The step is 23.7 MHz from 16 to 17 and 23.3 MHz from 17 to 18 at 0.8 V, and 22.6 to 24.3 MHz across the control range. Each band therefore tunes over 7.5 steps within 0.35 to 1.35 V and 4.8 steps within the tracking window, and adjacent bands overlap by most of their range. All three curves rise monotonically. Kvco is the central difference over ±50 mV.

Other figures:

| Quantity | Value | Run |
|---|---|---|
| Start-up loop gain, code 31 | 2.85 (gm 35.1 mS, Rp 163 ohm, at 3.48 GHz) | lcvco_tb.sp |
| Capacitance at VCTRL, code 16, 0.8 V, 1 MHz | 919 fF | lcvco_tb.sp |
| Current from VDD | 4.07 to 4.12 mA (7.3 to 7.4 mW) | lcvco_tb.sp |
| Differential peak amplitude | 0.68 V (code 31, 0.35 V) to 0.99 V (code 0, 1.35 V) | lcvco_tb.sp |
| Single-ended OUTP range | 0.46 to 1.46 V | lcvco_tb.sp |
| DC point (tank, pair sources, tail Vsd) | 1.21 V, 0.40 V, 0.59 V | lcvco_tb.sp |
| CPU per transient point (16 ns) | 1.6 to 2.0 s (63 points in 108 to 130 s, of which about 7 s load the models) | lcvco_sweep.sp |

The VCTRL capacitance is the varactors' gate and source-drain junction capacitance seen from the wells, and the loop model must add it to C2. The current includes the 100 uA of MREF, so the tail itself is 4.0 mA. The resonance at the DC point lies about 200 MHz below the running frequency in the same code, because the pair's gate capacitance falls once it switches.

## Corner check

We ran `lcvco_tb.sp` once at each corner with only the corner include changed. The sweep deck was not run at these corners.

| Corner | Loop gain, code 31 | gm (mS) | Rp (ohm) | Code 31 at 0.35 V (GHz) | Code 0 at 1.35 V (GHz) | VCTRL capacitance (fF) |
|---|---|---|---|---|---|---|
| ss_hot (1.71 V, 125 C) | 2.38 | 28.6 | 166 | 3.597 | 4.484 | 752 |
| ff_cold (1.89 V, −40 C) | 3.31 | 41.1 | 161 | 3.659 | 4.608 | 941 |

The bank covers 3.90 to 4.10 GHz with wide margin at both corners. The start-up loop gain at ss_hot misses 2.5.

## Failures met on the way

- **Tank common mode.** A threshold near 0.45 V would have put the tank near 0.6 V at 0.15 V overdrive. In this PDK the pair's threshold is 0.70 to 0.76 V, and a 0.15 V overdrive left too little gm for start-up. We now run the pair at about 0.05 V overdrive, and the tank sits higher.
- **Varactor slope at the wrong voltage.** With the pair's sources on VSS the tank settles near 0.58 V while oscillating, which put the steepest varactor slope near VCTRL 0.45 V and left under 100 MHz/V on average between 0.8 and 1.35 V. We first AC-coupled the varactor gates and biased them at VDD/2 through resistors. The bias node then recovered from the drop in common mode at start-up with a time constant of about 100 ns, and the same network would put a pole in Kvco near the loop bandwidth. We removed it and lift the pair's sources with RLIFT instead.
- **Non-binary bank.** The open plates were first pulled up by pfets of 0.42/4. Their inverted channels put several fF on each open plate, so the low bits were light and the 15 to 16 step was 29 MHz against 21 MHz elsewhere. Poly resistors from an inverted bit, with every device of a bit scaled by 2^k, made the weights binary. An AC check of the resonance at the DC point, not kept as a deck, puts every bit within 0.2 % of its binary weight.
- **Start-up loop gain.** With 4 um unit switches and a 240 um pair, code 31 had Rp 142 ohm and a loop gain of 2.17. The switch loss was the largest term after the coil. We widened the unit switch to 24 um and the pair to 560/0.25, which brought the loop gain at tt to 2.85.
- **Bench start.** An `.ic` that set OUTP and OUTN apart drove about 240 mA through the coil at time zero. A small current kick across the tank replaces it.

## Open points

- The start-up loop gain at ss_hot is 2.38 against 2.5. The coil alone limits Rp to about 196 ohm at 3.5 GHz, and gm at 2 mA per device is near its weak-inversion limit. A higher tail current at that corner, a coil better than Q 10 at the low end of the bank, or a higher low band edge would close it.
- The supply current is 4.1 mA (7.4 mW), 0.2 mW over the 7.2 mW budget, because MREF's 100 uA is drawn inside the cell.
- An open bank plate rests at VDD and swings with the tank, so the gate-drain voltage of an open switch reaches an estimated 2.2 V at the largest swing. The plates could be biased lower at the cost of some junction capacitance.
- The varactor is a pfet with p+ source and drain, so the electrons of its accumulation layer come through the well from the well taps. The model has no well resistance, so the varactor's Q is optimistic here.
- The kit's MIM model has no bottom-plate capacitance, so the bank, CFIX and CLIFT are ideal here. Layout will add plate and wiring capacitance, and the fixed capacitance will have to be retrimmed.
- Kvco across the tracking window is 177 to 241 MHz/V at tt, inside the loop's allowance of −15 % to +25 % around 200 MHz/V. The peak at 0.8 V is 20 % above nominal, because with ten 10/0.5 varactors the peak was 221 MHz/V but the window edges fell to 165 MHz/V. The sweep was not run at the other corners, so the spread over corners is not known yet.
