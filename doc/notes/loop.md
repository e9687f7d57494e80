# Closing the loop

The loop bench (`benches/loop/loop.py`) measures the blocks it needs at its corner, fits a behavioural
oscillator and dividers, runs the settling run on the transistor PFD, pump and filter, and then runs
ten reference cycles with every analog block as transistors. The steps below were taken in that order,
at tt on the schematics.

## Steps

- Behavioural oscillator and dividers, transistor cgm_bias, pfd, chargepump and loopfilter, started
  1 ns late at VMID: locked. The first run settled in 2.14 us against 2.10 us in the linear model, with
  an earlier oscillator cut (band 16 nearest 4.0 GHz). The same run on the final cells settles in
  0.87 us against 0.79 us. Both runs start at the fitted lock band with the same 1 ns error, so the
  peak error of both equals the starting error and the agreement figure rests on the settling time.
- Oscillator on transistors (lcvco, coil_pi, cmldiv2 and four cml2cmos as its load), swept in 50 mV
  steps and fitted: the fitted lock voltage gives 4.000 GHz within 0.04 MHz when run again.
- Oscillator, divider, converters and tspcdiv16 on transistors with the pump held off (the first pass of
  the ten-cycle run): every FB period held 32 oscillator periods, but the oscillator ran at 3.988 GHz
  instead of 4.000 GHz. See the first failure below.
- Everything on transistors with the pump enabled: 32 periods in every FB period in both runs, but the
  charge test failed. See the second failure below.

The oscillator, divider, converters and TSPC divider were swapped in as one group, not one at a time,
because a behavioural divider behind a transistor tank needs a counter that ngspice offers only as
XSPICE digital models, whose bridges add their own delays.

## Failures

- Oscillator 12 MHz low in the full chip. The levels above the cells carry 10 fF wire estimates on each
  tank node on its way to the divider (easyquad_analog and quadcore), which the oscillator measurement
  did not have, so the band was fitted to a tank with 20 fF less on each side. Fix: the oscillator decks
  now add the levels' wire estimates, read from their netlists.
- Ten-cycle charge of the wrong sign in the late-REF run. The charge was taken from the filter's
  capacitor voltages, and the filter also receives charge from the tank: its common mode falls by about
  0.26 V as the warm start settles, and the varactor wells (0.9 pF on VCTRL) pass that step into VCTRL
  (about 15 mV over the first 20 ns with the pump off). Both runs then showed positive charge (78 fC late,
  343 fC early). Fix: the pump's charge is integrated from the drain currents of its output devices, and
  the filter's charge is printed beside it.
- No warm start at ff_cold. The operating point of the whole chip did not converge at ff_cold (gmin and
  source stepping both failed), and ngspice's transient fallback found one that ignores the `.ic`, so
  the ten-cycle runs started with VCTRL at 0.15 V and the tank at rest, and the late-REF run held only
  ten FB edges in its window. Fix: a 20 ps probe of the ten-cycle deck checks VCTRL and the tank at its
  first point. Where the `.ic` was dropped, the node voltages of ngspice's own initial solution are
  passed back as `.nodeset`, and Newton then converges with the `.ic` in place. Every run checks the
  warm start again and stops if it did not take.
- A first version of that fix always ran a plain operating point of the deck without the `.ic`. At
  ss_hot it had not finished after 35 minutes in CI, while the `.ic` operating point converges there at
  once, so the node sets are now sought only when the probe needs them.
- `print v(vlo)` printed nothing after an operating point, because `.save` limited the vectors kept. The
  three ladder voltages are now saved too.
- An `.ic` on the divider outputs charged the converters' coupling capacitors and skewed their first
  cycles (found in the converter design deck), so the ten-cycle run leaves the divider to its operating
  point and sets only VCTRL and the tank.
