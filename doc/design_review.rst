Design review
=============

The plan was reviewed before any design work, by reading only, and the faults found are listed here
with the test or run that covers each. Rows R1 to R11 are the first review. Rows R12 to R15 are a
second reading of the plan, whose cases were checked against the built cells where a cell exists.
"Covered" means that the named run exists and was run; "not yet" means that the part or its test
is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - Each interpolator stage sampled the code on its own edge, so a 15 to 16 change could give one
       edge code 0 and 16 to 15 code 31, exactly where the trim loop dithers.
     - breaks background trim
     - LOAD synchronised by two TSPC flip-flops in each unit, word captured once and forwarded stage
       to stage with the edge
     - ``pi`` bench, updates 15/16, 7/8 and 23/24 at 16 phases of the period, every output edge
       within the old and new delays and half a step (own row ``pi_coherent_update``, every
       corner). Covered, and unmet: 66 edges outside at tt in the first cut, so the row is on the
       pending list.
   * - R2
     - The quadrature budget used half an LSB, while a sign-only loop can stop a whole step off, and
       the step grows at ss_hot. 2.2 degrees at tt, up to 2.7 at ss_hot.
     - breaks ``quad_trimmed``
     - budget a whole step; unit-element loads starved from the flat reference; comparator sigma at
       most 2.5 mV
     - ``pi`` bench prints every step, the carry and the largest step (own row ``pi_step_max``).
       Quad bench and comparator offset samples: not yet.
   * - R3
     - Holding the tank at 0.8 V left the pair at 0.35 V overdrive, and gm Rp / 2 fell to about 1 at
       ss_hot.
     - breaks every row at ss_hot
     - small pair overdrive, tank lifted by a source resistor so the varactor sits at its steepest
       slope, divider AC-coupled
     - ``loop`` bench prints ``startup_gain`` in band 31 at each corner (own row ``startup_gain``,
       at least 2.5). Covered at tt, ss_hot and ff_cold: 2.82 at tt, 1.86 at ss_hot (unmet, on the
       pending list). The nine-point osc bench is not yet built.
   * - R4
     - A constant-gm tail swings the tank amplitude and Kvco over temperature, so bandwidth and
       peaking leave their limits.
     - breaks bandwidth and peaking
     - tail mirrored from the flat k VDD / R reference; VCTRL node capacitance counted in C2
     - ``loop`` bench prints the Kvco spread over the window and the VCTRL well capacitance.
       Osc bench at nine points and the model rows: not yet.
   * - R5
     - Kvco and the lock point from two points per band miss 4.0 GHz by about 35 MHz, so the
       ten-cycle run counts 322.8 cycles.
     - breaks ``lock_hold`` and bandwidth
     - VCTRL sweep in 50 mV steps over the window for the band nearest 4.0 GHz and its neighbours,
       cubic fit, local slope
     - ``loop`` bench: sweep, fit, and an lcvco run at the fitted voltage (own row
       ``lock_point_fit``, at most 3 MHz); ten-cycle run counts 32 per FB period. Covered.
   * - R6
     - The ten-cycle run can't start in lock from a preset: the tank needs 13 ns and the dividers
       start anywhere.
     - breaks ``lock_hold``
     - warm start by .ic, a first pass with the pump off finds the FB edge, REF placed 200 ps either
       side of it
     - ``loop`` bench, both signs at every corner; the crossed UP/DN fault must fail
       ``lock_hold_typical``. Covered.
   * - R7
     - The lock counter's window edge sits on the FB edge, so locked windows read 255 to 257 and a
       slip below 15.6 MHz hides.
     - breaks ``ramp_no_lol``
     - count FB on its falling edge, gate half a period away, exact count required
     - logic bench. Not yet (logic not written; the rule is in the logic notes).
   * - R8
     - A missing FB hangs calibration.
     - breaks failure reporting
     - clk_sys time-out per window, "no feedback clock" status
     - logic bench and bring-up cases. Not yet.
   * - R9
     - Window comparators on the filter node kick 12 to 24 fC per strobe into VCTRL.
     - costs jitter margin
     - comparators read VCTRL through the pump's dummy-branch buffer (VBUF)
     - built in ``easyquad_analog``; a 12 fC kick on VBUF moves VCTRL by 0.12 mV
       (``chargepump_kick.sp``, tt, schematic). The spur bench figure (under 0.2 ps) is not yet run.
   * - R10
     - Lock from reset takes 25 to 28 us against the 20 us stretch.
     - misses a stretch row
     - 64-cycle windows for the upper bits and the lock declaration
     - ramp bench. Not yet.
   * - R11
     - The quad bench alone needs up to 222 CPU minutes.
     - costs CI time
     - per-bench CPU budgets, short quad transient
     - CI wall time and bench CPU recorded in the README (68 minutes of wall time at the last run,
       over the aim). Covered for the benches that exist.
   * - R12
     - A one-bit detector reads "too late" on both sides once the null drifts below the settled
       upper code, so a loop that holds that code freezes while the null moves 3.6 steps away.
     - breaks background trim
     - from the settled code, try the code below at a fixed interval and follow the sign
     - rule in the logic notes; ramp bench with drift both ways. Not yet.
   * - R13
     - The I unit's LOAD was tied to a level, so it never takes code 16 and keeps its power-up
       code; Q is undefined until the first toggle.
     - breaks quadrature range
     - both units take QLOAD (``quadcore``); the logic toggles QLOAD once at code 16 before the
       quadrature loop starts
     - wiring done in ``quadcore``; a quad bench case started with wrong codes in both capture
       registers is not yet built.
   * - R14
     - The model uses Kvco at the lock point, but tracking lets VCTRL cross the whole window, where
       the slope can be 30 % lower and the bandwidth below 1.5 MHz.
     - breaks ``bandwidth_low``
     - judge bandwidth, peaking, jitter and spur at the smallest and largest local slope in the
       window
     - ``loop`` bench prints ``kvco_window_min_mhz_per_v`` and ``kvco_window_max_mhz_per_v`` now; the model rows are
       not yet built.
   * - R15
     - The step limit allowed any single step up to 1.25 times the mean (1.80 ps), which sums to
       2.03 degrees; one search per point shows only where the null happens to fall.
     - breaks ``quad_trimmed``
     - limit the largest single step to 1.44 ps and measure all 31 steps at every corner
     - own row ``pi_step_max`` on the ``pi`` bench, every corner. Covered, and unmet: the 15 to 16
       carry is 1.65 ps at tt, so the row is on the pending list.
