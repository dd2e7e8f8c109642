# Pair spread, attempt 1

Sizing: the drawn default, each inverter 4 x 0.42/0.15 um nfet and 4 x 1.05/0.35 um pfet in islands of two fingers, each output loaded by 40 fF.

Run: `signoff run signoff/tiles.toml` on commit 5838756. Extracted cells with wire resistance, 40 samples at tt.

| Figure | Value |
|---|---|
| sigma of t(outA) - t(outB), rising outputs | 9.10 ps |
| offset without mismatch | 0.016, 0.012, 0.016 ps at tt, ss_hot, ff_cold |
| effective input capacitance of one input, 1 ns ramp (probe deck, not in the repository) | 18.7 fF |

An earlier drawing, with the input links outside the rings and the output links between the strips, gave 7.90 ps with 22.4 fF of input in the same kind of run on the working tree before that commit. Its outputs carried less wiring, so they rose faster. The drawn pair keeps the smaller input because each input loads a tap of the line.

The row asks for 1 ps. A schematic probe deck, not in the repository, gave 7.53 ps over 24 samples with only the pfet threshold mismatch and 24 with only the nfet threshold mismatch gave 0.32 ps. The rising output follows the falling edge of the tap, which is the starved edge of the delay cell (about 1.3 mV/ps at mid-swing), and the output starts to rise when the pfet turns on. The spread is therefore the pfet threshold difference divided by that slope.
