Design review
=============

The plan was reviewed before design from the requirements and the plan alone. Each finding below was worked through again and the plan was changed, with no limit changed. A second set of cases came later from a reading of the plan and the specification. The last column names the test or run that covers each finding, or says that it is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lock measured from ``clk_in`` reads 4.10 to 4.14 ns on a working DLL, because the input buffer adds 100 to 137 ps, so lock_time fails at every corner.
     - critical
     - Lock is judged between ``line_in`` and ``tap8``, both labelled in the ``dll`` top cell.
     - Not built yet: the lock bench and a test of the lock-time measurement with 10.01 ps on the last cycle.
   * - R2
     - A reference at exactly 49/200 of the clock folds the crossings onto 49 instants 81.6 ps apart, and a 10 ps skew walked to code 51.
     - critical
     - f_i = 250 MHz x 0.245 x (1 + sqrt(2) x 1e-4).
     - Not built yet: model tests of the crossing rate (4.9 counts per ps over 40,000 cycles) and of non-convergence at 49/200.
   * - R3
     - One ACC2 sense on both arms of circular referencing drove a late ph1 later, and 156 of 280 codes hit a rail.
     - critical
     - ACC2 subtracts the BPD output on ph1 to ph4 and adds it on ph7 to ph5.
     - Not built yet: a model test that skews one phase on each arm, early and late.
   * - R4
     - A MIM unit taken as 2 fF at every corner spreads a fixed-drive trim step 3 to 1 between ff_cold and ss_hot.
     - critical
     - The trimmed stage is starved from the DLL bias and every timing capacitor is MIM. Budgets use 2.65, 3.46 and 1.98 fF per unit.
     - Not built yet: schematic trim sweep at three corners, the trim bench, and a hand check of the step from drawn areas.
   * - R5
     - Rounding errors of seven channels pile up in the ph4 to ph5 interval, about 4 ps worst over 40 samples.
     - critical
     - Each final code is the rounded mean of ACC2 over the last 4 time constants.
     - Not built yet: the spacing rows and a model test on a linear trim over 40 seeded samples.
   * - R6
     - The model's stop rule waits for codes that never stop dithering, so every spacing run times out.
     - major
     - A fixed count of 12 time constants, 8 to settle and 4 to average.
     - Not built yet: the model test of R5, which counts cycles.
   * - R7
     - The spread of all phases fits 1.9 to 2.6 tau, so a time-constant check on it fails a correct model.
     - major
     - Fit ph1 alone, started 30 ps off, within 20 % of equation (13).
     - Not built yet: the time-constant check in the model tests.
   * - R8
     - At the first plan's run lengths CI needs about 140 CPU minutes.
     - critical
     - About 420 devices, one ngspice process per sample with stop, alter and resume, 25 ps and 10 ps steps, loop gain 0.3 to 0.8.
     - The CI log's wall time of each step.
   * - R9
     - With vctrl started at its nominal lock value half of the mismatch samples start longer than one period and walk away.
     - major
     - vctrl starts above its lock value, the PFD start flip-flop is set by ``.ic``, and lock within 1 ps is checked first.
     - Not built yet: the trim, spacing and coverage benches.
   * - R10
     - Loop gain written as I_cp x K_line / (C x f_ref) has units of seconds.
     - minor
     - K = I_cp x K_line / C, held between 0.3 and 0.8.
     - Not built yet: the lock bench at three corners and a hand calculation of K at tt.
   * - R11
     - Halving the starving device that carries falling edges leaves every rising edge unchanged.
     - major
     - The patch halves the device that carries the edge ending in the rising edge of tap3.
     - Not built yet: the ``[[fault]]`` entry against spacing_typical.
   * - R12
     - Deleting an outer ring leaves every gate inside another closed ring.
     - minor
     - The patch deletes the p+ ring around the NMOS of cell 3, the only ring around those gates.
     - Not built yet: the ``[[fault]]`` entry on the guard-ring check.
   * - R13
     - Supply current budgeted at ff_cold, where the MIM units are smallest.
     - minor
     - The budget is worked at ss_hot with every code at 63.
     - Not built yet: the lock bench's supply figure at three corners.
   * - R14
     - Sampler clocking left out, and a 2 kOhm switch alone draws about 40 uA.
     - minor
     - A 25 fF hold capacitor with an 8 kOhm switch, about 65 uA in all.
     - Not built yet: the resolve bench's supply figure at five corners.

Second review
-------------

These cases came from a reading of the plan and the specification, with nothing simulated. Each was run where a built part could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Releasing ``rst`` just as a ``tap8`` edge arrives lets the start flip-flop take the edge while the PFD's ``tap8`` flip-flop misses it. UP then holds vctrl at VDD on every cycle and the line never locks.
     - critical
     - The start flip-flop is set from the output of the PFD's ``tap8`` flip-flop, so one flip-flop decides whether the edge counted.
     - Not built yet: a schematic test that sweeps the ``rst`` release across one clock period. Listed as ``dll:pfd_start_race``.
   * - S2
     - The sampler's delay mismatch (about 4 ps between neighbouring detectors) moves into the phases, because the loop equalises detected intervals, and the model samples at the exact edges.
     - major
     - Measure the spread of the sampling instant over mismatch, add it to each detector's sample times in the model, and shorten the tracking constant until the 3 ps budget holds.
     - Not built yet. Listed as ``zcd_frontend:sampling_skew``.
   * - S3
     - The first delay cell is driven by the input buffer's sharp edge and the others by starved stages, so the line carries a systematic skew that eats the trim range.
     - major
     - The input buffer ends in a delay cell identical to the line's, with ``line_in`` as its output.
     - Held. The delay bench prints ``edge_excess_ps``, the delay of a cell driven by a delay cell minus that of one driven by a 20 ps edge, at the lock voltage. On the extracted cell it was +27.6 ps (tt), +102.5 ps (ss_hot) and -22.3 ps (ff_cold). Listed as ``dll:first_cell_edge`` until the DLL is built.
