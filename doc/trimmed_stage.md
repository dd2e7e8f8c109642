# Trimmed stage

`trimmed_stage` delays one phase by a 6-bit code. A rising input turns on four input switches (4/0.15 um) in series with five starving fingers (16/0.45 um) on `vn`, which pull the trimmed node `x` down. A delay-cell stage starves through two fingers of 8/0.9 um, so the stage's starving W/L is m = 10 times that of the delay cell's locked stage, and its step follows the locked delay. Counted with the switches in series, the stage's stack is 5.8 times as strong as the cell's. A plain pfet (8/0.35 um) pulls `x` up on the other edge. The trim array (doc/trim_array.md) hangs on `x`, and an inverter (4/0.15 um nfet, 4/0.35 um pfet) drives the output, whose rising edge is the trimmed edge. Each code adds its units to `x` and slows its fall.

A stage's code is changed only while its output is high, that is while `x` is low. A bit turned off while `x` is high fails: its switch leaves the bottom plates at ground under charged units, the next fall of `x` pulls them below ground, the off switch conducts, and the bit counts as on for that edge. That edge is then late by many steps, and the edges after it settle slowly. The nodes of the DLL's eight stages are low at different times, so a code bus that updates all eight at one instant reaches some of them while `x` is high.

The stage draws its bias from a second `line_bias` on the same control voltage, never from the one that feeds the line. The delay cell has no PMOS starving (N1 of the design review), so the stage has no `vp`.

| Port | Layer | Where |
|---|---|---|
| in | metal3 | left end of the input bar |
| vn | metal3 | left end of the bias bar |
| out | metal3 | right end of the output bar |
| trim0 to trim5 | metal2 | bottom edge of the trim array |
| vdd | metal1 | top side of the n+ ring |
| vss | metal1 | bottom side of the p+ ring, joined to the lower ring of the trim switches |

The nfets sit mirrored in one p+ ring, with dummies only at the ends of the starving strip, and the two pfets in an n+ ring above. Their drains and gates rise on metal2 to five metal3 bars between the rings, one per net, and the bar of `x` reaches the node spine of the array. The stage holds 23 transistors, the 9 trim switches and 2 dummies included, and 63 active MIM units.

| Quantity | Value |
|---|---|
| m, starving W/L of the trimmed edge over that of a delay-cell stage | 10 (5 x 16/0.45 um against 2 x 8/0.9 um) |
| load on the output | 100 fF, the straps and the sampler clocks of one phase |
| input capacitance | 16 um x 0.15 um of nfet gate and 8 um x 0.35 um of pfet gate, about 57 fF with overlap and wiring |
| load on its bias `vn` | five 16/0.45 um gates |

## Trim bench

`benches/trim.sp` drives the stage through input A of an inverter pair from a tap, the output of a delay cell that also drives the next cell of the line. Its biases are loaded more lightly than in the DLL: the stage stands alone on its line bias, where the DLL puts eight stages on one; the line's bias carries the bench's three delay cells, where the DLL has ten; and the shared operating point search of `benches/operating_point.ctl` brings the falling-edge delay of the driving cell, the second behind the ideal clock edge, within 1 ps of 500 ps in the second period after the start, while the bias is still settling (E3 in the design review's "Review after the library cells"), or else voids the run. The stage's step and range depend on all three. Every code from 0 to 63 is then set with `alter`, and the delay from the falling tap to the rising output is measured on the second falling edge of a 250 MHz clock, with a 20 ps maximum step. On the first edge after the operating point the bottom plates of the bits that are off start from ground rather than from where the last rise of the node left them; the node's fall then pulls them below ground and their switches clamp them, which made the first drawn array look far more even than it was. A last run at code 63 takes the stage's own supply current over the second 4 ns period. `benches/trim_steps.tcl` reads the 64 delays and prints the smallest and largest step, the mean step, the step from 31 to 32, and the range from code 32 down to 0 and up to 63. The deck selects ngspice's KLU solver, which runs the extracted array about twice as fast.

`tests/trim_step.test` runs the bench at tt for codes 0, 31, 32, 62 and 63, once as written and once with a 2 ps step at the control voltage that the first run found, and compares the steps at the carry into bit 5 and at bit 0 (they must agree within 0.1 ps). It also compares the mean step with the estimate t_stage x C_unit x f / (m x C_stage) of `benches/step_hand.tcl`. The loop locks the falling edge of a tap, which the delay cell's second inverter starves, so C_stage is the tap's load (the driving cell's output, the next cell's input and the pair's input: extracted wiring, gates from their drawn areas and the kit's oxide, and drain junctions), and t_stage is the time the tap's locked ramp takes from the supply to half of it, five sixths of the 80 to 20 % fall time that the bench prints. m is taken with each stack's switches in series with its starving fingers. C_unit comes from the unit's drawn area and the kit's MIM values at tt, and f = C_unit / (C_unit + C_off) is the share of a unit that a bit gains when its switch closes, with C_off the extracted ground capacitance of bit 5's plates and switch drain per unit.

## Results

From the sign-off run of commit 6d4fc4e (`signoff run signoff/tiles.toml`), on the cells extracted with wire resistance. The figures of the rows are the sign-off's; the others are printed by the same runs of the trim bench. The table holds for the bench's loading. A stage among the DLL's eight on one bias, with ten cells on the line's bias and the control at the line's settled lock point, has a larger range and a larger mean step at tt and ff_cold than the table gives, in runs made in reviewing this datasheet that the repository does not keep.

| Figure | tt | ss_hot | ff_cold | ss_hot, 1.1 V | Limit |
|---|---|---|---|---|---|
| smallest step (ps) | 2.290 | 2.160 | 1.553 | 1.790 | at least 1 |
| largest step (ps) | 2.990 | 3.840 | 2.352 | 3.860 | at most 4 |
| mean step (ps) | 2.620 | 3.042 | 2.055 | 2.858 | |
| step from 31 to 32 (ps) | 2.760 | 3.300 | 1.795 | 3.150 | |
| range from code 32 down to 0 (ps) | 87.48 | 109.57 | 67.36 | 107.37 | |
| range from code 32 up to 63 (ps) | 77.55 | 82.09 | 62.09 | 72.67 | at least 30 |
| supply current at code 63 (uA) | 108.75 | 123.40 | 96.70 | 111.39 | at most 110 |
| driving cell, falling edges, at the found control voltage (ps) | 499.97 | 499.92 | 499.95 | 500.08 | |
| fall time of the tap, 80 to 20 % (ps) | 479.3 | 398.4 | 571.2 | 292.1 | |

On the trim bench the steps shrink with the code, from about 2.8 ps over the first eight to 2.4 ps over the last eight at tt and from 3.7 to 2.4 ps at ss_hot. The stage's input comes from a pair output, which rises more slowly than the node falls, so a small node starts its fall while the input switches are still turning on. No single code stands out in the tt curve. Its largest steps (2.99 ps) lie low in the code, from 19 to 20 and from 25 to 26, and its smallest (2.29 ps) high, from 58 to 59. At ff_cold one step does stand out. The step from 53 to 54 reads 1.55 ps and gives the smallest step at ff_cold, where the other steps into bit 1 lie between 1.82 and 2.31 ps. The outlier is numerical. With the control held at the run's 0.786213 V, the bench run by hand for codes 49, 50 and 52 to 55 on commit 6d4fc4e reads the step at 1.55 ps with a 20 ps time step and 1.59 ps with a 2 ps one, but 1.93 ps with reltol 1e-5 and 1.91 ps with 1e-6, so the edge at code 54 is about 0.35 ps early at the bench's reltol of 1e-4. The bench keeps 1e-4, because 1e-5 doubles its run time, and the smallest-step row holds with the outlier. The supply row is missed at ss_hot and stands as out of reach: the node and the output load alone need about 118 uA there ("Stage supply, attempt 1").

The extracted stage holds 23 transistors. The removed-finger fault (one unit of bit 5 deleted) drives the smallest step to between -0.34 and -0.15 ps at the three corners of the sign-off run of commit 6d4fc4e, and the row stage_step_min catches it. In `tests/trim_step.test` on commit 3498df9 the steps from 31 to 32 and from 62 to 63 agreed with a run at a tenth of the step within 0.1 ps (by 0.02 and 0.03 ps), and the mean step at tt, 2.620 ps, lay 2.4 % above the estimate of 2.557 ps (C_stage 53.8 fF of tap, C_unit 2.76 fF, C_off 1.03 fF per unit, m = 5.83 with the switches in series, t_stage 399.4 ps from a tap fall time of 479.3 ps).

## Open

- `tiles::trimmed_stage` draws cleanly near its defaults. Drawn with one trim bit and the smallest devices, signoff's DRC found metal2 and metal3 spacing errors and metal3 bars too close to the MIM units, which the option checks do not yet refuse.
- No bench loads the stage's and the line's biases as the DLL does: eight stages on one bias, ten cells on the other, the control at the settled lock point.
- The stage's input capacitance, about 57 fF from the drawn gate areas and the extracted wiring (`benches/step_hand.tcl` on the extracted netlist), is above the plan's 40 fF. The isolation buffer that drives it is the inverter pair of doc/inverter_pair.md, whose load the DLL must budget.
