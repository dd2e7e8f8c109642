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
     - Rows ``stage_step_min`` and ``stage_step_max`` at tt, ss_hot and ff_cold on the extracted stage: 1.631 to 2.165, 2.044 to 3.135 and 1.126 to 1.507 ps. ``tests/trim_step.test`` holds the mean step at tt (1.909 ps) within 25 % of t_stage x C_unit x f / (m x C_stage) from drawn areas, the kit and the extracted node (1.792 ps).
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
     - The fault ``tests/faults/deleted_guard_ring.patch`` deletes the p+ ring of the delay cell, the only ring around its nfet gates, and the guard-ring check ``checks/guard_rings.py`` reports each of those gates. The DLL will plant the same fault on cell 3 of the line.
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
     - Held. The delay bench prints ``edge_excess_ps``, the delay of a cell driven by a delay cell minus that of one driven by a 20 ps edge, at the lock voltage. On the first extracted cell it was +27.6 ps (tt), +102.5 ps (ss_hot) and -22.3 ps (ff_cold); on the redrawn cell it is -36.6 ps (tt), -5.7 ps (ss_hot) and -60.5 ps (ff_cold). Listed as ``dll:first_cell_edge`` until the DLL is built.

Review after the first cells were drawn
---------------------------------------

The first drawn delay cell was measured and the plan was changed where the measurement disagreed with it. The cases M1 to V5 come from that review; J1 and N1 to N3 came up while the delay cell was redrawn and the line bias was designed. No limit was changed. Figures named as met come from ``signoff run signoff/tiles.toml`` on the cells as now drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With its control at VDD the first extracted cell delayed 527.2 ps at ss_hot with a 1.1 V supply, so a line of eight never reached 4 ns where the coverage row is judged.
     - critical
     - ``line_bias`` turns ``vctrl`` into ``vn``, the cell is sized for reach on its extracted netlist, and timing cells are signed off with wire resistance.
     - Row ``delay_fast_low_supply``: 425.9 ps against at most 450 ps.
   * - M2
     - The first cell extracted to 54 devices, so ten cells alone exceeded the block's budget of about 420.
     - major
     - One stacked NMOS strip, two PMOS switch strips, dummies only at strip ends on the rails.
     - Row ``delay_devices``: 20 against at most 24.
   * - V1
     - A 1.15 ps mean step at ff_cold with the carry from 31 to 32 0.3 ps off the mean gives 0.85 ps, which fails the smallest-step row, and the removed-finger fault is then refused because the clean stage already fails.
     - major
     - The worst step is budgeted, not the mean: about 1.4 ps at ff_cold, 1.8 ps at tt and 2.4 ps at ss_hot. The drawn stage has means of 1.304, 1.910 and 2.678 ps and keeps its carry within 0.28 ps of the mean, so the smallest step stays above 1 ps.
     - Row ``stage_step_min`` at every corner (1.126 ps at ff_cold); the removed-finger fault drives it to -0.22 to -0.13 ps and is caught.
   * - V2
     - A 1.8 ps step on a 2.65 fF unit needs about 0.9 mA on the trimmed edge, m of 13 to 16; applied to both edges it adds about 20 devices and a 120 fF input.
     - major
     - Only the trimmed edge is starved, through five 16/1 um fingers (m = 5: the delay cell's stage node carries about 112 fF, far more than the plan's 30 fF, so a smaller ratio gives the step). The stage input is about 57 fF.
     - Row ``stage_devices``: 23 against at most 24. Row ``stage_supply``: out of reach at ss_hot (T4).
   * - V3
     - The bias adds a pole inside the DLL loop; with a slow bias diode the line settles past the lock window.
     - major
     - The line's bias is held to 60 ns of settling with the line's ten cells on ``vn``; the trimmed stages will take a second copy of the bias, outside the loop.
     - Row ``bias_settle``: 38.1, 45.6 and 31.0 ns at tt, ss_hot and ff_cold.
   * - V4
     - A mismatch bench that samples the bias as well counts its common error as cell error, which the loop removes.
     - major
     - The bench measures two cells on one bias, each sample near its own lock, and judges the difference scaled to one cell.
     - Row ``delay_sigma``: 0.68 % against at most 1 %.
   * - V5
     - The CI budget left out rc extraction and the extra nodes it adds to every simulation.
     - major
     - Each rc cell's extraction time and cost per time step are reported (1.0 s and about 0.7 ms per step for the delay cell, 1.5 s for the line bias); the budget is set again when the DLL is drawn.
     - The CI log's wall time of each step.
   * - J1
     - On the first cell the extracted dummy whose terminals all sat on a starved node was given that node's whole diffusion again, so the signed-off delay was slightly optimistic.
     - minor
     - In the redrawn cell every dummy sits at a strip end with gate and both sides on ``vdd`` or ``vss``, so any double count falls on a rail.
     - Read in the extracted netlist of the sign-off run: every dummy has all four terminals on one rail.
   * - N1
     - PMOS starving devices cannot meet matching, headroom and bias load together: the kit gives pfet_01v8_lvt twice the threshold mismatch of nfet_01v8_lvt, a weak-inversion 2 x 20/0.35 um device gave 2.1 % delay sigma on the schematic, and devices large enough to match put about 13 pF on ``vp``.
     - major
     - Only the NMOS side of each stage is starved, and the PMOS switches are sized for the trip point they then set.
     - Rows ``delay_sigma`` and ``bias_settle``.
   * - N2
     - Sized on the schematic with 4 fF of wiring, the cell was 27 % slower once extracted with wire resistance, and full drive missed 400 ps at ss_hot.
     - major
     - The starving devices were sized on extracted layouts, with shorter starving fingers and the bias scaled to the extracted load.
     - Row ``delay_fast``: 346.8 ps at ss_hot against at most 400 ps.
   * - N3
     - At 1.1 V the PMOS mirror of the bias runs out of headroom near the top, so a plain output diode left ``vn`` at about 0.89 V with ``vctrl`` at the supply, too low for 450 ps at ss_hot.
     - major
     - A poly resistor under the output diode's source makes ``vn`` rise faster with current, reaching 0.94 V at 1.1 V.
     - Row ``delay_fast_low_supply``.

Review after the inverter pair was drawn
----------------------------------------

These cases came up while the matched inverter pair was drawn and measured. Figures come from extracted cells with wire resistance. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The pair's rising outputs follow the starved falling edge of the tap, about 1.3 mV/ps at mid-swing, and start when the pfet turns on. The pfet threshold mismatch alone spreads them by 7.5 ps on the schematic, and the drawn pair by 9.1 ps, far over the 1 ps row and over the 1.5 ps budget of the isolation buffer and trimmed stage together. Reaching 1 ps would take about 84 um2 of pfet gate per inverter, roughly 0.7 pF on the tap.
     - critical
     - None within the rows. The falling outputs, which follow the sharper rising edge of the tap, still spread by 5.6 ps. The buffer's spread is static, so the DLL must carry it in its trim range for the calibration to remove, and the DLL's matching budget must be set again with these figures.
     - Row ``pair_sigma``, open with three recorded attempts.
   * - P2
     - With units sharing their source columns, the two end fingers of A had a source contact of their own, carried half the current through it and ran A 2.3 ps ahead of B. Magic's resistance extraction also joined the two sides of one end dummy.
     - major
     - Each unit is an island of two fingers, so every source contact carries one finger's current, and the dummies are islands of their own.
     - Row ``pair_offset``.
   * - P3
     - The end units of A saw the ring and the dummies where the inner units of B saw each other, and the bars nearest the rings differed between the nfet and the pfet stacks, which left 0.3 to 1.5 ps of offset.
     - major
     - Shields between the islands, dummy drains on the output of the inverter that does not sit beside them, a supply bar closing each stack, bars of one length, and links that pass no wire.
     - Row ``pair_offset``.
   * - P4
     - Each input of the pair loads its tap with 18.7 fF, about two thirds of the tap's own load. With one input on its output the delay cell at full drive takes 449.0 ps at ss_hot with a 1.1 V supply, against 425.9 ps without it and 450 ps allowed.
     - major
     - The inputs take the short links between the strips and the outputs the long ones outside the rings. The DLL must still budget the buffer's load on each tap in its coverage row.
     - The delay benches, which carry one pair input on every tap since the lean delay cell (row ``delay_fast_low_supply``: 439.9 ps with it); the DLL's coverage row with the pair on every tap is not built yet.

Review after the trim array was drawn
-------------------------------------

These cases came up when the trim array and the trimmed stage were first extracted and then redrawn. No limit was changed. Figures come from ``signoff run signoff/tiles.toml`` on commit 803f667 unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Equal switch width per unit does not keep equal off-state fractions when the bottom-plate wiring of bit 0 is as long as that of bit 5, and wires and plates of two bits that face each other couple them. On the first array the net of bit 0 carried 3.1 fF to vss and 5.5 fF to the buses of bits 1 and 3, against about 2.8 fF of its one unit. On the settled edge at tt (control at 0.85 V, three steps measured) the step from 15 to 16 was 9.64 ps and that from 62 to 63 0.42 ps.
     - critical
     - Each run of the centre rows has its own switch in the gap between them; bits 4 and 5 take one lane each on opposite sides of a channel; bit 4 takes the outer rows, 1.5 um further from bit 5; the dummies sit on the node; balance plates even out the ground capacitance per unit (doc/trim_array.md).
     - Rows ``stage_step_min`` and ``stage_step_max`` at every corner and at ss_hot with 1.1 V (2.005 to 3.474 ps there).
   * - T2
     - The trim bench with two extracted line biases, three delay cells and the stage took about 9.5 minutes a corner.
     - major
     - ngspice's KLU solver and a 20 ps step; a 2 ps step moves the steps at the carry and at bit 0 by 0.016 ps.
     - ``tests/trim_step.test``, and the CI log's wall time of each step (about 3 minutes a corner in the sign-off run).
   * - T3
     - The bench measured the first edge after the operating point. The bottom plates of the bits that are off then start from ground, the node's fall pulls them below ground, and their switches clamp them, and the bits looked far more equal than they were: 0.81 to 4.26 ps on the first array, where its settled edge gave 9.64 ps from 15 to 16 and 0.42 ps from 62 to 63.
     - critical
     - The bench measures the second rising edge of a 250 MHz period, and its window runs to 7 ns so that ss_hot at 1.1 V still ends inside it.
     - The trim bench as committed; the first array's settled figures come from a deck of the second edge at tt with the control at 0.85 V, run on the working tree before commit 803f667 and not kept.
   * - T4
     - At ss_hot each 1 x 1 um unit is 3.63 fF, so code 63 puts 229 fF of MIM on the node; charging the extracted node (about 284 fF) and the 100 fF load every 4 ns takes about 118 uA, over the 110 uA share before any short-circuit current. The plan's own table for that share sums to 111 uA.
     - major
     - None within the limit: a pull-up or driver small enough to meet it no longer restores the node or the output within the half period. The row stands open as out of reach.
     - Row ``stage_supply``: 108.45, 123.63 and 95.20 uA at tt, ss_hot and ff_cold; doc/attempts/stage_supply_1.md to _3.md.
   * - T5
     - With a 1.5 um driver nfet the output had not finished falling at ss_hot with 1.1 V when the next edge came, and the steps turned negative from code 55 up.
     - major
     - The driver nfet stays at 4 um; its 4/0.35 um pfet is half the first driver's, which takes gate capacitance off the node.
     - Row ``stage_range_low_supply``: 77.31 ps against at least 30 ps.


Review after the library cells
------------------------------

The library's cells were simulated together as the DLL will hold them, open loop, and CI was measured on two cores. These findings changed the plan and the delay cell was redrawn lean. No limit was changed. Figures come from ``signoff run signoff/tiles.toml`` on commit af30e15 unless named otherwise, on cells extracted with wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Ten delay cells, two line biases, four pairs and eight trimmed stages drew 1.65 to 1.95 mA before the PFD and charge pump, against 1.5 mA. The line alone took 0.67 to 0.73 mA, because each node carried about 110 fF, mostly the next inverter's gates.
     - critical
     - A lean delay cell of at most 30 uA with its tap load: narrow switches stacked on wide starving fingers, PMOS switches of 2 x 2.5 um, one 2.2 x 2.2 um MIM on ``mid``. The trimmed stages' share is cut by the trim-charge work that follows.
     - Row ``delay_supply``: 27.53, 29.43 and 26.63 uA at tt, ss_hot and ff_cold. The chain study in doc/chain.md, run by hand.
   * - L2
     - The isolation pair inverts, so each phase's rising edge comes from its tap's falling edge, and a loop locked on rising edges would leave ph7 about 300 ps late.
     - critical
     - Every operating point is now 500 ps between falling edges: the lock voltage of the delay bench, the shared search of the pair, mismatch, trim and operating benches, and the chain study, which holds ``line_in`` to ``tap8`` at 4 ns on falling edges.
     - Row ``vctrl_lock`` on the falling-edge curve; ``tests/lock_voltage.test`` (the lock follows the falling curve in both orders of the two curves) and ``tests/lock_voltage_sim.test``.
   * - L5
     - The trim, pair and mismatch benches brought the driving cell near 500 ps in three or four fixed-slope steps and never checked where they landed: 510.4 ps at ff_cold in the trim bench of commit 803f667.
     - major
     - One search in ``benches/operating_point.ctl``, included by every bench that needs an operating point. It takes secant steps of at most 40 mV on falling edges, within a fixed count of 12 rounds, and prints an ``Error:`` line, which voids the run, when it lands more than 1 ps away or when the delay rises over a step of 1 mV or more. Over a smaller step a rise is edge noise, and the search keeps its last rate. The benches that search set ngspice's ``trtol=1``, which keeps that noise near 0.1 ps; with the default tolerance one sample of the mismatch bench in the CI run of commit 0a42659 saw its delay rise by 1.9 ps over 0.14 mV and was voided.
     - ``tests/operating_point.test``: a curve with 0.9 ps of ripple every 0.1 mV lands; a curve out of reach in the round count, a curve whose point lies past the supply or under 0.5 V, a delay that rises with control, and missing or garbled inputs all fail; reachable curves land within 1 ps of the hand-worked answer.
   * - L7
     - A lean cell either lost its matching or its control: small starving devices missed 1 % sigma, and a node of about 12 fF next to a large starving device let the switch dump it as it closed.
     - major
     - The starving fingers keep 14.4 um2 a stage and stay stacked under their switch with no contacted node between them, and a 2.2 x 2.2 um MIM on ``mid`` holds that node's capacitance up.
     - Rows ``delay_sigma`` (0.90 % on rising edges over 40 samples at tt; 0.98 % on falling edges from the same samples, printed only) and ``vctrl_lock``.
   * - W4
     - Each cell lengthens its output's high time by its fall-to-fall minus rise-to-rise delay, and each phase is high while its tap is low, so the detectors lose that time along the line.
     - major
     - Row ``delay_edge_difference`` (at most 25 ps). The two stages are drawn alike, with equal PMOS switches and a MIM on ``mid`` that stands in for the pair input on ``out``; drawn probes with stage 2 heavier ran 75 to 125 ps apart, and a smaller stage-2 PMOS switch spread the difference over corners by 90 ps.
     - Row ``delay_edge_difference``: 3.6, 11.1 and 21.7 ps at tt, ss_hot and ff_cold; the delay sweep's interpolated difference agrees (6.6, -8.3 and 24.9 ps signed).
   * - E1
     - With the MIM on ``mid`` that the edge difference needs, drawn probes with starving fingers of W/L 3.6 to 7 reached only 460 to 534 ps at full drive at ss_hot with a 1.1 V supply, because they lock with ``vn`` close to the bias's full-drive value there.
     - major
     - Starving fingers of 8/0.9 um lock with ``vn`` at 0.74 V there against 1.02 V at full drive.
     - Row ``delay_fast_low_supply``: 439.9 ps.
   * - E2
     - The lean cell locks with ``vn`` about 90 mV lower than the first cell, so the trimmed stage, which mirrors the line's starving current from its own line bias, ran at a lower current: with its five 16/1 um starving fingers its steps came to 2.74 to 3.94 ps at tt and up to 4.93 ps at ss_hot, over the 4 ps row.
     - critical
     - The stage's starving fingers are 16/0.45 um, ten times the starving W/L of a delay-cell stage. Its input switches now limit the ramp as well, so the current rose by less than the W/L.
     - Rows ``stage_step_min`` and ``stage_step_max`` at every corner; ``tests/trim_step.test`` holds the mean step at tt against the estimate with switch and starving fingers counted in series.
   * - E3
     - Every bench starts from the operating point, and the line bias then settles from the kick of the switching cells for about 40 ns. At the control that the operating bench found at tt, the cell's falling-edge delay grew from 500.0 ps in the second period to 507.5 ps in the fourteenth (a run by hand on the extracted cells of commit af30e15), so each bench's 500 ps point lies about 1.5 % short of the settled one.
     - minor
     - None yet. The searches take the second period to keep the benches short; the settled point would need about 50 ns more a run.
     - Not covered; the chain study in doc/chain.md prints the line's drift in its last period.
   * - E4
     - Driven through the pair, with ten times the starving W/L, the stage's output edge is measured less well: at ngspice's default truncation-error tolerance the step from 31 to 32 at tt read 2.39 ps with the bench's 20 ps step and 2.69 ps with 10 ps, against 1.77 ps with a tenth of either.
     - major
     - The trim bench sets ``trtol=1`` and keeps its 20 ps step. In a run by hand at tt (five codes at a fixed control) that came within 0.12 ps of the tenth-step run at a third of the time of a 5 ps step.
     - ``tests/trim_step.test``: the steps at the carry into bit 5 and at bit 0 against a run at a tenth of the step.
   * - D1
     - Datasheets took the trim bench's loading for the DLL's, set no time for code changes, and named no temperatures.
     - minor
     - The datasheets state the bench's loading, change codes only while ``x`` is low, and name the corners.
     - None; documents only.
