# Pair spread, attempt 2

Sizing: the pair with twice the fingers (`-nf 8`), each inverter 8 x 0.42/0.15 um nfet and 8 x 1.05/0.35 um pfet, each output loaded by 40 fF.

Run: as attempt 1, with the layout drawn by `tiles::inverter_pair` with `-nf 8` and a schematic with those sizes.

| Figure | Value |
|---|---|
| sigma of t(outA) - t(outB), rising outputs | 4.74 ps |
| offset without mismatch, worst corner | 0.109 ps |
| effective input capacitance of one input, as in attempt 1 | 37.7 fF |

Doubling the pfet area lowers the spread by about the square root of two, as expected from the threshold term, and it nearly doubles the load on the tap.
