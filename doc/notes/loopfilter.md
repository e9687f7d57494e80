# loopfilter

The filter is R in series with C1 from VCTRL to VSS, with C2 from VCTRL to VSS. Every element is one kit device, so the loop bench can read each of them from the netlist by name.

| Element | Netlist name | Device | Value at tt, 27 C |
|---|---|---|---|
| R | XR1 (VCTRL to hold) | res_high_po W=1.41 L=42.215 | 10.000 kOhm |
| C1 | XC1 (hold to VSS) | cap_mim_m3_1 W=24.85 L=24.85 MF=64 | 80.00 pF |
| C2 | XC2 (VCTRL to VSS) | cap_mim_m3_1 W=24.85 L=24.85 MF=2 | 2.50 pF |

The kit's MIM model adds 0.15 um to each side and gives 2 fF/um2, so the W=L=24.85 unit is exactly 1.25 pF and C1 and C2 use the same unit. The resistor length includes the kit's head resistance (221 Ohm at this width) and its temperature coefficient, since the model's nominal temperature is 30 C. The cgm_bias flat reference uses four copies of this resistor. The cell also holds a 20 fF wire estimate on VCTRL (CW1).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | |
| VCTRL | inout | filter node, pump output, oscillator control |
| PRESET | in | CMOS, high connects VCTRL and C1 to VMID |
| VMID | in | preset level from cgm_bias |

## Preset

While PRESET is high, a transmission gate connects VCTRL to VMID (MS1 nfet W=2, MS2 pfet W=4) and a second, larger one connects the node between R and C1 (MS3 nfet W=10, MS4 pfet W=20). Both take PRESET and the output of their own minimum inverter. We preset C1 directly because through R alone it settles with 0.8 us time constant, which takes 5 us to reach 1 mV. The VCTRL gate is kept small so that its charge injection into C2 stays below a millivolt, while injection from the C1 gate lands on 80 pF. At VMID the pfets are nearly off (their Vsg is 0.8 V), so the nfets carry the current from below and the pfets help near 1.4 V.

## Results

All figures come from benches/cells/loopfilter_tb.sp on xschem/loopfilter.sch, with a real cgm_bias for each preset case as the VMID source and a 300 fF estimate of the pump and oscillator on VCTRL. PRESET rises with a 200 ps edge behind 1 kOhm. Settling is counted until VCTRL stays within 1 mV of VMID as it stood before PRESET rose. Leakage is the DC current into VCTRL held at the stated level with PRESET low, and the droop bound puts it on 2.5 pF alone for 1 us.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Settling from 0.3 V (us) | 1.05 | 1.09 | 1.10 |
| Settling from 1.4 V (us) | 1.11 | 1.17 | 1.05 |
| Leakage at 0.35 V (pA) | 2.4 | 54 | 2.8 |
| Leakage at 1.35 V (pA) | -1.8 | -50 | -1.6 |
| Droop bound over 1 us (uV) | 0.95 | 22 | 1.1 |
| R from admittance (kOhm) | 10.000 | 10.519 | 9.798 |
| C1 from admittance (pF) | 80.02 | 80.02 | 80.02 |
| Whole VCTRL node capacitance (pF) | 2.527 | 2.527 | 2.527 |

The ss_hot and ff_cold columns come from scratch copies of the deck with the corner header swapped. R follows temperature (125 C and -40 C there). C1 from the admittance includes 19 fF of switch junctions on the hold node, and the node capacitance is C2 with the VCTRL switch and the wire estimate.

At tt the leakage comes mostly from the simulator's gmin across the switch junctions. A scratch copy with gmin at 1e-15 gives 0.19 pA at 0.35 V and 0.14 fA at 1.35 V. The pump's own leakage will dominate.

At the moment PRESET rises, VMID is pulled to 0.33 V from below and to 1.34 V from above by charge sharing, and the cgm_bias buffer then slews at about 1 V/us. VMID carries only the preset, so this does no harm.

## Failures met

- A transient droop run showed exactly zero change, because the leakage charge is far below the solver's tolerance on the node voltage. We measure the DC leakage current instead.
- The first measurement compared VCTRL with the buffer output while that was still moving, and read 1.3 us. Against VMID at rest the preset from 1.4 V took about 1.75 us with the C1 gate at W=2, because its 2.4 kOhm and C1 made a 0.26 us time constant. The gate went to W=10 and the deck now measures against VMID at rest.
- The first plan drove VMID straight from the ladder, which gives 5 uA against the 41 pC that C1 and C2 need. cgm_bias now buffers VMID.
