# Stage supply, attempt 2

Sizing: the drawn stage. Five starving fingers of 16/1 um (m = 5), pull-up pfet 8/0.35 um, output driver 4/0.15 um nfet and 4/0.35 um pfet, 100 fF on the output. The driver's pfet gate is half that of attempt 1, which takes about 11 fF off the trimmed node.

Run: a supply-only copy of the trim bench (all codes at 63, not in the repository) through `signoff sim` on the extracted cells with wire resistance, on the working tree of this stage, and the full trim bench of `signoff run signoff/tiles.toml` (the figures of the stage's datasheet in doc/trimmed_stage.md).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current at code 63 (uA) | 108.5 | 123.6 | 95.2 |

With a driver nfet of 1.5 um the current fell to 106.4, 120.8 and 93.2 uA, but at ss_hot with a 1.1 V supply the output then had not finished falling when the next edge came, and the steps shrank with the code and turned negative from code 55 up (-1.18 ps from 62 to 63). The drawn stage keeps the 4 um nfet. The bound of attempt 1 stands: the node and the load alone need about 118 uA at ss_hot.
