Design review
=============

The plan was reviewed before any design work, by reading only, and the faults found are listed here
with the test or run that covers each. Rows R1 to R11 are the first review. Rows R12 to R15 are a
second reading of the plan, whose cases were checked against the built cells where a cell exists.
Rows R16 to R28 are the review of the first cut, made by reading its netlists, benches and decks and
by short runs of single cells. "Covered" means that the named run exists and was run; "not yet" means
that the part or its test is not built. Every figure names its bench and corner, and every analog
figure is from the schematics.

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
     - LOAD synchronised by two TSPC flip-flops in each unit, word captured once and forwarded stage to
       stage with the edge
     - ``pi`` bench, updates 15/16, 7/8 and 23/24 at 16 phases of the period, every output edge within
       the old and new delays and half a step (own row ``pi_coherent_update``, every corner). Covered.
       Met at tt and ff_cold (0 edges outside) and unmet at ss_hot (4 edges, worst 0.57 ps, the first
       falling edge after a 16 to 15 update), pi bench, schematic fed by cgm_bias, so the row is on the
       pending list. The attempts are in the phaseinterp note.
   * - R2
     - The quadrature budget used half an LSB, while a sign-only loop can stop a whole step off, and
       the step grows at ss_hot. 2.2 degrees at tt, up to 2.7 at ss_hot.
     - breaks ``quad_trimmed``
     - budget a whole step; unit-element loads starved from the flat reference; comparator sigma at
       most 2.5 mV
     - ``pi`` bench prints both 32-code tables, every step, the carry and the largest step (own rows
       ``pi_step_max``, ``pi_step_uniform_low``, ``pi_step_uniform_high`` and ``pi_span_side``; the
       largest step is 1.41 ps at tt, 2.14 ps at ss_hot and 0.84 ps at ff_cold, and the carry is 0.32 of
       the mean step at tt, so these rows are pending). Comparator offset sigma 2.09 mV from ten
       fixed-seed samples (``clkcomp_offset.sp``, tt, schematic). The ``quad`` bench measures the error
       from the outputs' fundamentals at the settled code and at the worse code of the final dither
       pair, and its own row ``quad_skew_trimmed`` puts the null 0.016 step above code 16 with 2.41 fF
       on CLK_Q: the loop settles on 17, the worse code, at 0.91 deg (tt, 27 C, schematic with the
       divider extracted, last CI run). ``quad_trimmed`` reads 0.34 to 1.03 deg at tt and ff_cold and
       2.18 to 5.80 deg at ss_hot, where the detector's offset (R26) decides it;
       ``quad_trimmed_mismatch`` reads 0.57 to 1.55 deg in ten samples (last CI run). Covered, and
       unmet at ss_hot.
   * - R3
     - Holding the tank at 0.8 V left the pair at 0.35 V overdrive, and gm Rp / 2 fell to about 1 at
       ss_hot.
     - breaks every row at ss_hot
     - small pair overdrive, tank lifted by a source resistor so the varactor sits at its steepest
       slope, divider AC-coupled
     - ``osc`` bench prints ``startup_gain`` in band 31 at nine points (own row ``startup_gain``, at
       least 2.5): 2.65 to 5.24, lowest at ss_hot and 125 C (schematic). Met. The ``conv`` bench drives
       cmldiv2 through its coupling at the oscillator's smallest swing (0.34 V a side) at ff_cold:
       49.93 to 50.50 % duty. Covered.
   * - R4
     - A constant-gm tail swings the tank amplitude and Kvco over temperature, so bandwidth and peaking
       leave their limits.
     - breaks bandwidth and peaking
     - tail mirrored from the flat k VDD / R reference; VCTRL node capacitance counted in C2
     - ``osc`` bench prints Kvco at VLO, VMID and VHI at nine points; the ``model`` bench judges
       bandwidth and peaking at the window's smallest and largest Kvco at nine points: 1.58 to 2.79 MHz
       and at most 1.48 dB after the pump's mirrors were raised to 43 units (schematic). Covered and
       met.
   * - R5
     - Kvco and the lock point from two points per band miss 4.0 GHz by about 35 MHz, so the ten-cycle
       run counts 322.8 cycles.
     - breaks ``lock_hold`` and bandwidth
     - VCTRL sweep in 50 mV steps over the window for the band nearest 4.0 GHz and its neighbours,
       cubic fit, local slope
     - ``loop`` bench: sweep, fit, and an lcvco run at the fitted voltage (own row ``lock_point_fit``,
       at most 3 MHz); ten-cycle run counts 32 per FB period. Covered: the fitted lock voltage gives
       4.000 GHz within 0.022 to 0.048 MHz on the oscillator deck at the three corners (loop bench,
       schematic). The whole chip runs 14 to 21 MHz below that fit after its warm-up, because the deck
       measures each point before the tank's bias has settled; the ten-cycle run now places its
       snapshot at the chip's own lock voltage (R16).
   * - R6
     - The ten-cycle run can't start in lock from a preset: the tank needs 13 ns and the dividers start
       anywhere.
     - breaks ``lock_hold``
     - warm start from a snapshot (R28), REF placed 200 ps either side of the next FB edge
     - ``loop`` bench, REF 200 ps late and early from the warm start, every corner; ``wake`` bench at
       tt carries the planted UP/DN swap, which fails ``wake_wiring`` (charge ratio -1.17). Covered;
       ``lock_hold_typical`` met at tt, ``lock_hold`` met at tt and ss_hot and unmet at ff_cold (on the
       pending list).
   * - R7
     - The lock counter's window edge sits on the FB edge, so locked windows read 255 to 257 and a slip
       below 15.6 MHz hides.
     - breaks ``ramp_no_lol``
     - count FB on its falling edge, gate half a period away, exact count required
     - ``logic`` bench: band steps at 16 phases of REF raise no flag, a band pinned 5 MHz off is
       flagged 1.1 us after the override (limit two windows); ``ramp`` bench: no flag at tt, ss_hot and
       ff_cold. Covered; the planted fault ``fb_counted_on_rising_edge`` fails ``logic_bench``.
   * - R8
     - A missing FB hangs calibration.
     - breaks failure reporting
     - clk_sys time-out per window, "no feedback clock" status
     - ``logic`` bench: FB absent from reset and stopping in a 64-cycle and a 256-cycle window reach
       the status in 0.8 to 4.0 us; the reset test with FB absent shows no unknown output. Covered. The
       bring-up code's cases: not yet.
   * - R9
     - Window comparators on the filter node kick 12 to 24 fC per strobe into VCTRL.
     - costs jitter margin
     - comparators read VCTRL through the pump's dummy-branch buffer (VBUF); kickback cancellers in
       clkcomp
     - ``spur`` bench, own row ``window_strobe_time`` (under 0.2 ps): 0.008 to 0.041 ps at nine points,
       0.020 to 0.026 ps in ten samples (schematic). The comparator now kicks -4.2 to +11.3 fC per
       strobe. Covered.
   * - R10
     - Lock from reset takes 25 to 28 us against the 20 us stretch.
     - misses a stretch row
     - 64-cycle windows for the upper bits and the lock declaration
     - ``ramp`` bench, stretch row ``lock_from_reset``: 15.6, 17.8 and 13.2 us at tt, ss_hot and
       ff_cold (model with the logic, fitted to the schematics). Covered.
   * - R11
     - The quad bench alone needs up to 222 CPU minutes.
     - costs CI time
     - per-bench CPU budgets, short quad transient
     - CPU seconds printed by every bench (``cpu_s``) and the wall time of ``.ci/run``, recorded in the
       README. The last run's figures are in the README's CI section. The ``quad`` bench (looser
       tolerances checked against a finer run, first load at 12.3 ns, the run ending when the held code
       is in both units) took 78.8 CPU minutes for its nine points and ten samples in the last CI run
       (schematics with the divider extracted), against 95, at 151 to 337 s a run, and 134.7 minutes
       (229 to 744 s a run) in the CI run before it with identical figures, so it is in CI and inside
       its budget only on a lightly loaded machine. A 4 ns clk_sys with three settle decisions saved 21 % but moved the detector's
       asymmetry from -6.9 to -11.6 mV, because the detector still carries its start, so it was not
       kept (quad note). Over budget.
   * - R12
     - A one-bit detector reads "too late" on both sides once the null drifts below the settled upper
       code, so a loop that holds that code freezes while the null moves 3.6 steps away.
     - breaks background trim
     - from the settled code, try the code below at a fixed interval and follow the sign
     - ``logic`` bench: the null drifting both ways at 0.1 and 0.2 code/us is followed within 1.00 and
       1.20 codes (check 1.5 codes, little margin at the faster drift); ``ramp`` bench moves the null 3
       codes. The quad bench found a null inside the comparator's kick band at ff_cold, -40 C, where
       the signs alternated at code 17 and the loop never settled, so it never reached its trials.
       The loop now also settles on a code held for ``hold_runs`` times the run length of decisions
       without a move (QUAD_CONFIG[7:4], reset 3), and two new logic bench cases (held after a move,
       held at code 16) settle and stay through two trials, where the old logic never settled. Covered
       in the logic. The ``quad`` bench stops once the search settles, so neither tracking nor the
       trial of the code below runs on transistors: not yet.
   * - R13
     - The I unit's LOAD was tied to a level, so it never takes code 16 and keeps its power-up code; Q
       is undefined until the first toggle.
     - breaks quadrature range
     - both units take QLOAD (``quadcore``); the logic toggles QLOAD once at code 16 before the
       quadrature loop starts
     - ``logic`` bench starts both capture registers at wrong codes (I 3, Q 28) and passes. Covered in
       the logic. The ``quad`` bench starts the I unit's register at code 3 and the Q unit's at 4 by
       ``.ic`` on the units' register nets (quadcore ties I's code pins to 16, so no port can), checks
       that each output moves by at least 0.4 ps a code at the first load. The Q code pins carry Q's
       start code until the loop's first cycle, because at ss_hot, 125 C the Q unit's LOAD
       synchroniser toggled once as CLK_Q started. Both units take code 16 in all 19 runs of the
       bench's sweep (schematic with the divider extracted); the bench is in CI. Covered on
       transistors.
   * - R14
     - The model uses Kvco at the lock point, but tracking lets VCTRL cross the whole window, where the
       slope can be 30 % lower and the bandwidth below 1.5 MHz.
     - breaks ``bandwidth_low``
     - judge bandwidth and peaking at the smallest and largest local slope in the window; a flatter
       varactor or a narrower window
     - ``model`` bench, rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` at the smallest and
       largest central-difference Kvco over VLO to VHI in the lock band and both neighbours, from a
       sweep read up and down and checked within 4.2 % against settled fixed-VCTRL runs. The window's
       Kvco is 137 to 259 MHz/V, wider than the plan's spread; the pump at 43 units (161 uA) holds
       every row at nine points (1.58 to 2.79 MHz, at most 1.48 dB, schematic). Covered and met, with
       0.02 dB of peaking margin at ff_cold, -40 C.
   * - R15
     - The step limit allowed any single step up to 1.25 times the mean (1.80 ps), which sums to 2.03
       degrees; one search per point shows only where the null happens to fall.
     - breaks ``quad_trimmed``
     - limit the largest single step to 1.44 ps and measure all 31 steps at every corner
     - own row ``pi_step_max`` on the ``pi`` bench, every corner. Covered, and unmet: the largest step
       is 1.41 ps at tt, 2.14 ps at ss_hot and 0.84 ps at ff_cold (pi bench, schematic, cgm_bias), so
       the row is on the pending list. The step follows the unit capacitor (to a power of 1.1 to 1.6)
       and the switching devices, and hardly the bias current (twice the current moves it by -6 to +1
       % at tt), because the starve devices' drains act as rails during an edge. A current referenced
       to the unit capacitor (``capbias``, design deck) still gives 2.15 ps at ss_hot (phaseinterp
       note).
   * - R16
     - The ten-cycle run counts oscillator periods per FB period, which is 32 at any tank frequency, so
       an oscillator 15 MHz off lock still passes.
     - hides loss of lock
     - a pump-off baseline whose ten FB periods span 80 ns within 60 ps; each cycle's FB-REF error
       printed; the change of the span judged against the model's prediction for the same start
     - ``loop`` bench: the pump-off baseline's ten FB periods span 80 ns within 28 ps at tt and 18 ps
       at ss_hot and 3.6 ps at ff_cold, each cycle's FB-REF error printed, span change against the
       model within 18.4 and 4.2 % at tt. Covered; met at tt and ss_hot, where the late-REF gap is
       17.8 and 17.4 % in the last CI run with the divider extracted (23.5 % at ss_hot on the schematic
       divider). The whole chip sits 14 to 21 MHz below the oscillator deck's fit, so the
       snapshot is placed at the chip's own lock voltage.
   * - R17
     - The correction's sign was read from the pump's switch currents, so no judged figure exercised
       the VCTRL wiring; the strobes were held low.
     - hides a wiring fault
     - filter charge C1 dV1 + C2 dV(VCTRL), net of a pump-off baseline, of the right sign and at least
       half of Icp times the summed error; comparators strobed as in operation
     - ``loop`` and ``wake`` benches: filter charge net of the baseline 0.80 to 1.41 of Icp times the
       summed error at tt and ss_hot, comparators strobed, logic levels through 1 kohm; the
       oscillator's control pin moved to VMID (a copy, outside CI) fails ``wake_wiring`` through the FB
       shift. Covered.
   * - R18
     - The settling run started at VMID, within a few mV of the lock voltage, and was judged against
       its own final value, so a dead pump could pass.
     - hides a dead pump
     - start VCTRL at least 50 mV from the lock voltage as well as with a phase error; judge the final
       static error and VCTRL within 2 mV of the lock voltage
     - ``loop`` bench: phase step 1 ns late and frequency step 60 mV below the lock voltage, both
       settle with the final error within 20 ps and VCTRL within 2 mV at every corner run
       (``lock_settle``). Covered and met.
   * - R19
     - The model and the settling run started from the same 1 ns error, so the peak agreed by
       construction and the agreement rested on one settling time.
     - weak agreement row
     - compare whole trajectories, max abs(e_run - e_model) over the step, for a phase step and a
       frequency step
     - ``loop`` bench, ``model_agreement``: 8.5 % at tt and 2.9 % at ss_hot and 6.3 % at ff_cold, the
       worse of the phase and frequency step's whole trajectories. Covered and met.
   * - R20
     - The one planted fault reran the whole loop bench (31 minutes) and tested only the detector-to-
       pump crossing.
     - costs CI time
     - aim each fault at a short bench's row; a second circuit fault that moves a row of the model
     - ``crossed_up_dn`` now fails the three-cycle ``wake`` row (``wake_wiring``, 7 to 10 CPU minutes);
       ``short_filter_resistor`` (the filter resistor a tenth as long) fails the model's own row
       ``phase_margin_lock``; ``fb_counted_on_rising_edge`` fails ``logic_bench``. Covered. The layout
       fault ``output_pfet_without_via`` (a converter's output pfet drawn without its drain via) fails
       the LVS of cml2cmos in ``signoff/quadcore.toml``, because no bench simulates the extracted
       converter yet. Covered by LVS, not by a row.
   * - R21
     - The ten-cycle runs took 16 CPU minutes each; the two interpolator units were 65 % of the chip's
       transistors, and ngspice 45 uses KLU only when asked.
     - breaks CI's time limit
     - ``.options klu`` in transient decks (never in .noise); each bit's unit elements as one instance
       with mult; whole-chip runs of a corner in parallel
     - phaseinterp merged (256 device lines against 469, the same 469 devices counted with mult): every
       code's delay at tt within 3.0e-6 ps of the separate units, pi bench 347 to 184 CPU s at tt
       (schematic). Ten-cycle run at tt before and after the merge with KLU: FB edges within 2e-5 ps,
       charge identical, 604 to 329 CPU s. The loop bench runs its restarts in parallel and takes 33 to
       34 CPU minutes a corner with the chip's warm-up, over its 25-minute budget. The drawn interpolator
       has each bit's units as separate unit capacitors on their shared bottom-plate net with one
       multi-finger switch, and ``layout/merge_parallel.py`` writes its extraction back with m, so its
       device count matches the schematic's. On that extraction the code path never takes a word,
       because its clock and enable nets carry 10 to 90 fF of wiring against drivers sized for their
       gates; sized for that wiring and drawn again, the selects move up to 471 ps after their middle
       nodes fall and the unit loses edges (pi bench, tt and ss_hot), so the benches keep the
       schematic (layout and phaseinterp notes).
   * - R22
     - At ss_hot the Q unit takes almost none of its code (only bit 3), so the trim range is about 10
       ps; the pi bench biased the units from ideal sources.
     - breaks ``quad_trimmed``
     - select held two clock periods with the word captured once in the second; a shorter path from the
       capture latch to stage 1; the pi bench fed by cgm_bias
     - A fourth TSPC flip-flop holds the select muxes on S for two periods (msel = ld2 XOR ld4), and a
       registered capture enable (cen) lets L0 take all five bits together at the end of the second;
       a static feed buffer and larger forwarding shorten the path to stage 1. The pi bench feeds the
       unit from cgm_bias and prints the 32-code tables. Every bit is taken at tt, ss_hot and ff_cold
       and at ss, -40 C (pi bench, schematic). Covered. The step rows that depend on it stay open:
       ``pi_step_max`` 2.14 ps at ss_hot, ``pi_step_uniform_low`` (the carry 0.32 of the mean step at
       tt), ``pi_span_side`` 9.08 ps at ff_cold and ``pi_power`` 7.16 mW at tt, all on the pending
       list.
   * - R23
     - The V_LO window comparator gave no decision at ss, -40 C, 1.71 V, where a cooling stack drives
       VCTRL toward VLO.
     - breaks drift tracking
     - clkcomp with a native input pair (nfet_05v0_nvt) and a current-limiting tail, deciding from 0.45
       to 1.3 V
     - ``spur`` bench, own row ``comparator_range``: 0 of 30 decisions at 1 mV wrong over 0.45 to 1.1 V
       at nine points (schematic). Covered and met.
   * - R24
     - The oscillator tail copied the flat reference, which falls at 1.71 V with hot resistors, so gm
       Rp / 2 was 1.86 at ss_hot.
     - breaks start-up
     - flat tail of 7.2 mA at tt (5.8 mA at ss_hot), wider lift resistor, Kvco and the window measured
       again
     - ``osc`` bench, own row ``startup_gain`` at nine points: 2.65 to 5.24 (schematic). Covered and
       met.
   * - R25
     - With the real bias the converters gave 48.4 % duty at ss_hot, with a mismatch sigma of 0.44 %.
     - breaks ``duty``
     - cross-coupled keepers on the converter outputs, larger first stage and tails
     - ``conv`` bench: 49.32 to 50.59 % at nine points, 48.92 to 51.60 % in 20 samples (schematic).
       Covered and met.
   * - R26
     - The detector's averages sit at 0.61 V common mode at ss, -40 C, 1.71 V, with a -17 mV asymmetry.
     - erodes ``quad_trimmed``
     - bring the common mode back toward VDD / 2
     - The XOR and XNOR gates' pfets are 5 um and the first average capacitor 0.75 pF: the design deck
       (``quaddet_tb.sp``) reads 0.75 to 1.02 V common mode at the five points of the ranges, 0.61 V
       before, with ripple at most 0.81 mV. The asymmetry is not repaired: a second design deck
       (``quaddet_pi_tb.sp``) drives the cell through the interpolator's last stages and the lane spine
       load, and reads -80 to -107 mV (-3.2 to -3.4 ps) at ss_hot and +11 to +29 mV at tt over -40 to
       125 C, with the common mode at 1.12 V at ss_hot, 125 C, above the comparator's range. The offset
       comes from the slow, unequal edges at the pins and not from their duty cycle (near -95 mV from
       44 to 56 % duty at ss_hot, 27 C). Twenty-one redesigns are in the quaddet note. The best, a
       restoring front end biased from its own output, reads -0.50 to +0.57 ps in the interpolator
       deck at nine points, but draws 1.6 to 2.6 mW and spreads 1.39 ps (sigma, ten samples) against
       0.55 ps. Drawn as the schematic and run in the quad bench, it brought ``quad_trimmed`` at ss_hot
       to 2.71, 1.24 and 0.72 deg (-40, 27, 125 C) but tt mismatch sample 3 to 2.26 deg, which fails
       ``quad_trimmed_mismatch``, so it was not kept. With the present cell the offset gives 2.18 to
       5.80 deg at ss_hot (quad bench, schematic with the divider extracted). Open.
   * - R27
     - A 64-cycle count is uncertain by one count, two to three band steps, so band search could not
       undo a wrong coarse decision (73 % of starts off the best band).
     - breaks ``logic_bench``
     - after the coarse bits, 256-cycle windows stepping one code at a time until the count error
       changes sign
     - ``logic`` bench: band search from eight FB phases at each corner's fitted parameters. Covered:
       every search ends on one of the two bands around 4.0 GHz, and on the nearest at tt and ss_hot
       (16 of 16). At ff_cold the two bands count equal and opposite and all eight searches keep band
       11 (-12.1 MHz) where band 10 (+8.2 MHz) is nearer, inside the bench's one-count allowance;
       listed in the logic notes.
   * - R28
     - The ten-cycle run was not started in lock: the pump's enable kicked VCTRL by 16 mV and the
       oscillator's bias network settled during the run, moving VCTRL 45 to 65 mV through the varactor
       wells.
     - the lock rows judge an artefact
     - warm start from a snapshot of every node taken in a pump-off run once VCTRL is flat; pump
       enabled without a kick; the osc bench measures the VCTRL kick of a band step
     - ``loop`` bench: warm start from a snapshot of every node and both coil currents, filter placed
       at rest at the chip's own lock voltage, VCTRL over the baseline before the pump acts within 0.2
       mV, warm-up drift 0.99 mV at tt and 1.98 mV at ss_hot (loop note, run at the chip's own lock
       voltage) and 8.48 mV at ff_cold, where the warm-up still pulls in (last CI run, on the pending
       list). Covered. ``osc`` bench: a one-code band step moves VCTRL
       by 0.01 to 0.30 mV through the wells at nine points (schematic).
   * - R29
     - The drawing script anneals and routes, and the drawn interpolator takes no code word.
     - breaks the quadrature rows on the drawn block
     - hand placement list, code path beside stage 1; not built
     - ``pi`` bench on the extraction, three corners. Not yet.
