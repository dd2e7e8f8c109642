# Stage supply, attempt 3

Sizing: m = 5, pull-up pfet 6/0.35 um, output driver 0.84/0.15 um nfet and 3/0.35 um pfet, 100 fF on the output. The smaller pull-up fights the input switches less while the input rises, and the smaller driver puts less gate on the node.

Run: `signoff sim` of the trim bench on the extracted cells with wire resistance, all three corners, on the working tree (the bench as committed, without the KLU option).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current at code 63 (uA) | 100.97 | 100.38 | 90.30 |
| smallest step (ps) | 0.03 | -12.93 | 1.11 |
| range, the smaller side (ps) | 23.1 | -239.9 | 38.5 |

The current met the limit only because the stage no longer switched fully. At ss_hot and code 63 the node reached 1.13 V before the next rising input, and the output fell only at 5.23 ns, after that input edge at 5.17 ns, so the measured delays fell with the code. A pull-up of 5 um gave 92.5 uA at ss_hot in the supply-only bench for the same reason. A stage that restores its node and its output within the half period draws at least the charge of attempt 1's bound, about 118 uA at ss_hot.
