# Chain study

The chain study holds the DLL's drawn parts together, open loop, as the plan of the 8-phase DLL wires them, to see where the block's supply goes before the PFD and charge pump exist. `benches/chain.sp` holds the input cell, the eight line cells and the dummy cell on `tap8`, two line biases on one `vctrl`, five inverter pairs and eight trimmed stages. Pairs 1 to 4 take taps 1 and 2, 3 and 4, 5 and 6, 7 and 8, and the pair output on tap k+1 drives the stage of ph[k]. The fifth pair takes `line_in` on input A, whose output is `pfd_ref`, and the dummy cell's output on input B, so every tap and `line_in` carry exactly one pair input. Until the PFD is drawn a trimmed stage stands in for its input on `pfd_ref`, with its starving gate on its own supply. Every code is at 63 and each phase carries 50 fF.

The deck finds `vctrl` in the same run, so that the falling edges of `line_in` and `tap8` lie 4 ns apart within 1 ps, with the shared search of `benches/operating_point.ctl`. A first search over six cells keeps the second one, over all eight, from pairing a `tap8` edge with the `line_in` edge of the period before, and one more secant step brings the line within 1 ps. It then prints the supply of each part over one period, the high time of each phase, and the spacing of neighbouring phases at code 63 and again at code 32. The study is run by hand and not in CI, with `signoff sim signoff/tiles.toml chain`.

## Results

From `signoff sim signoff/tiles.toml chain` on commit 6d4fc4e, at the corners tt, ss_hot and ff_cold, on the cells extracted with wire resistance.

| Part (mA) | tt | ss_hot | ff_cold |
|---|---|---|---|
| delay line, ten cells | 0.267 | 0.286 | 0.257 |
| two line biases | 0.030 | 0.037 | 0.025 |
| five inverter pairs | 0.180 | 0.181 | 0.179 |
| eight trimmed stages | 0.755 | 0.874 | 0.649 |
| total of the above | 1.231 | 1.378 | 1.111 |
| stage standing in for the PFD input on `pfd_ref` | 0.095 | 0.110 | 0.082 |
| total with it | 1.326 | 1.488 | 1.192 |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vctrl (V) | 0.833 | 0.796 | 0.803 |
| growth of the line over its last period (ps) | 27.0 | 14.7 | 41.5 |
| shortest high time of the eight phases (ns) | 2.050 | 2.320 | 1.768 |
| largest spacing error at code 63 (ps) | 21.0 | 18.8 | 23.7 |
| largest spacing error at code 32 (ps) | 20.5 | 16.3 | 22.9 |

Spacings at tt and code 63, ph[k] to ph[k+1] (ps):

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| spacing | 489.8 | 517.7 | 480.9 | 509.0 | 492.4 | 521.0 | 483.1 | 514.7 |

The lean cell takes the line from 0.68 to 0.27 mA at tt. The eight trimmed stages draw 0.65 to 0.87 mA, more than half of the total, and the cut of the trim array's charge is the next step towards the plan's 1.20 mA. With the stand-in stage the parts reach 1.49 mA at ss_hot, 0.01 mA under the block's row before the PFD and charge pump.

The high time of every phase stays above 1.76 ns, against the 1.25 ns that the detectors need. It shrinks along the line at ff_cold, by about 18 ps a cell, stays within 25 ps at tt and grows by about 15 ps a cell at ss_hot. This follows the sign and roughly the size of each corner's edge difference in the delay cell's datasheet (Results).

The spacings alternate by about 15 ps around 500 ps, and the two codes agree within 2.5 ps. A phase from output B of a pair lands 12 to 17 ps ahead of the middle of the two phases from output A around it, at every corner. The pair bench takes both inputs on one tap with equal 40 fF loads and cannot see this, so the DLL's trim must carry it with the rest of the static skew.

## Limits of the study

- The line bias settles for about 40 ns after the start, and the figures are taken about 13 ns in, while the line still grows by 15 to 41 ps a period. The supply figures move little with it, but the spacings of a settled line will differ by a few ps.
- The last spacing (ph7 to ph0 one period later) also carries the drift of ph0 over that period.
- The PFD and its input are not drawn; a trimmed stage stands in for the load on `pfd_ref`.
