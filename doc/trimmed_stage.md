# Trimmed stage

`trimmed_stage` delays one phase by a 6-bit code. A rising input turns on four input switches (4/0.15 um) in series with six starving fingers (8/1 um) on `vn`, which pull the trimmed node `x` down. The starving fingers are the delay cell's own finger, six of them against the two of a delay-cell stage, so m = 3. A plain pfet (4/0.35 um) pulls `x` up on the other edge. The trim array (doc/trim_array.md) hangs on `x`, and an inverter (4/0.15 um nfet, 8/0.35 um pfet) drives the output, whose rising edge is the trimmed edge. Each code adds its units to `x` and slows its fall.

The stage draws its bias from a second `line_bias` on the same control voltage, never from the one that feeds the line. The delay cell has no PMOS starving (N1 of the design review), so the stage has no `vp`.

| Port | Layer | Where |
|---|---|---|
| in | metal3 | left end of the input bar |
| vn | metal3 | left end of the bias bar |
| out | metal3 | right end of the output bar |
| trim0 to trim5 | metal2 | bottom edge of the trim array |
| vdd | metal1 | top side of the n+ ring |
| vss | metal1 | bottom side of the p+ ring, joined to the ring of the trim switches |

The nfets sit mirrored in one p+ ring, with dummies only at the ends of the starving strip, and the two pfets in an n+ ring above. Their drains and gates rise on metal2 to five metal3 bars between the rings, one per net, and the bar of `x` reaches the node spine of the array. The cell is 50.1 x 48.1 um. It holds 21 transistors, the 6 trim switches and 2 dummies included, and 63 active MIM units.

## Trim bench

`benches/trim.sp` drives the stage from a delay cell that also drives the next cell of the line. Three fixed-slope steps of the control voltage bring the driving cell to 500 ps in the same run. Every code from 0 to 63 is then set with `alter` and the delay from the rising tap to the rising output is measured, with a 5 ps maximum step. The output carries 100 fF, the straps and sampler clocks of one phase. A last run at code 63 takes the stage's own supply current over one 4 ns period. `benches/trim_steps.tcl` reads the 64 delays and prints the smallest and largest step, the mean step, the step from 31 to 32, and the range from code 32 down to 0 and up to 63.

## Results so far

At tt, from `signoff sim signoff/tiles.toml trim --corner tt` on commit 67da682, with `--schematic` for the first column and on the cells extracted with wire resistance for the second:

| Figure | Schematic | Extracted | Row to come |
|---|---|---|---|
| smallest step (ps) | 2.04 | 0.81, from 62 to 63 | at least 1 |
| largest step (ps) | 2.58 | 4.26, from 15 to 16 | at most 4 |
| mean step (ps) | 2.46 | 2.08 | |
| step from 31 to 32 (ps) | 2.30 | 3.83 | |
| range down to code 0 and up to 63 (ps) | 77.4, 77.8 | 68.3, 62.9 | at least 30 |
| supply current at code 63 (uA) | 89.3 | 100.8 | at most 110 |

The extracted steps miss both step rows. The small steps come where bit 0 turns on and the large ones at each carry into bits 3, 4 and 5. The bottom plates of each bit reach their switch through tracks and a bus that are about as long for bit 0 as for bit 5. In the extracted netlist of the sign-off run the net of bit 0 carries 3.1 fF to vss and 5.5 fF to the buses of bits 1 and 3 beside it, against about 2 fF of its unit. With its switch off a bit keeps the fraction C_wire / (C_wire + 2^k C_unit) of its units, which is large for bit 0 and small for bit 5. The lower bits therefore switch less than their weight. The switch width per unit is equal for every bit, as planned, but the wiring is not.

One extracted run of the bench took about 9.5 minutes at one corner on this machine, most of it in the 64 transients of the two extracted line biases, three delay cells and the stage.

## Open

- The rows stage_step_min, stage_step_max, stage_range, stage_range_low_supply, stage_supply and stage_devices are not written yet, nor the planted fault that removes a unit of bit 5. They wait for an array whose bits keep equal off-state fractions. Two ways are open: bottom-plate wiring in proportion to each bit's units, or the top plates on the switches and the bottom plates on the node, away from the substrate.
- The bench's cost must come down before it runs at four corners in CI.
- `tiles::trimmed_stage` draws cleanly near its defaults. Drawn with one trim bit and the smallest devices, signoff's DRC found metal2 and metal3 spacing errors and metal3 bars too close to the MIM units, which the option checks do not yet refuse.
