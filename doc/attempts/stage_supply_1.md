# Stage supply, attempt 1

Sizing: six starving fingers of 16/1 um (m = 6), pull-up pfet 8/0.35 um, output driver 4/0.15 um nfet and 8/0.35 um pfet, the balanced trim array of the drawn stage, 100 fF on the output.

Run: `signoff sim` of the trim bench on the extracted cells with wire resistance, all three corners, on the working tree before commit of the stage's present sizes (the bench as committed, without the KLU option).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current at code 63 (uA) | 111.8 | 127.4 | 98.5 |
| smallest step (ps) | 1.36 | 1.62 | 0.94 |
| largest step (ps) | 1.88 | 2.73 | 1.29 |

The supply current is mostly the charge of the trimmed node and of the load. At ss_hot the kit's MIM values (2.231 fF/um2 and 0.35 fF/um) make each 1 x 1 um unit 3.63 fF, so the 63 units at code 63 hold 229 fF. With the rest of the node the extracted node carries about 284 fF, and charging it to 1.2 V at 250 MHz takes 85 uA. The 100 fF load with the driver's own capacitance takes about 33 uA more. This bound of about 118 uA lies above the 110 uA limit before any short-circuit current, and the plan's own table for this share (0.60 mA for the trimmed stages and 0.29 mA for the drivers over eight phases) sums to 111 uA at ss_hot. The smallest step at ff_cold also missed 1 ps, which the next attempt fixed with m = 5.
