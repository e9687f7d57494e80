# Control logic

The logic is not written yet. This page holds the rules that it must keep, found while the analog
loop was built, so that they are in place when the RTL is written. The signal names are those of
`easyquad_analog`.

## Start-up

- After reset the bias settles for 2 us with PRESET high and EN low. Band search counts FB against
  REF, bits 4 to 2 in 64-cycle windows and bits 1 and 0, with the check of the chosen code and its
  neighbours, in 256-cycle windows.
- FB is counted on its falling edge and the window gate is launched half an FB period away from the
  counted edge, so a locked window reads exactly its length. Any window that is off by one or more
  flags loss of lock.
- Every window has a clk_sys time-out of twice its length. A missing FB counts as zero, and
  calibration ends with its own "no feedback clock" status.
- Once the 2 GHz clocks run, QLOAD is toggled once with the Q code at 16, before the quadrature loop
  starts. Both interpolator units take their code only on a QLOAD toggle, and the I unit's inputs
  are tied to code 16, so this first toggle is what loads code 16 into the I unit. Until then
  either unit may hold any code from power-up.

## Quadrature loop

- The comparator is strobed every 12 ns and the code moves only after a run of equal signs.
- A one-bit detector gives the same sign on both sides of a code that lies past the null, so a loop
  that holds the upper code of its dither pair can't see the null drift away. From the settled code
  the loop therefore tries the code below at a fixed interval, returns if the sign reverses, and
  otherwise keeps stepping. Both codes of the pair must hold quadrature within 2 degrees.

## Tracking

- VCTRL is compared with the window every microsecond through V_HI and V_LO. The band steps by one
  code after a run of equal flags, with a hold-off of 20 us after each step.
