# Pair spread, attempt 3

Sizing: `-nf 8 -wn 0.84 -wp 2.1`, four times the default gate area, each output loaded by 40 fF.

Run: as attempt 1, with that layout and schematic.

| Figure | Value |
|---|---|
| sigma of t(outA) - t(outB), rising outputs | 3.19 ps |
| offset without mismatch, worst corner | 0.007 ps |
| effective input capacitance of one input, as in attempt 1 | 60.5 fF |

Four times the area gave 2.5 times less spread. The threshold term falls with the square root of the area and the stronger pfet shortens the output ramp, but the larger input also slows the tap edge that sets the sensitivity. Attempt 1 gives 0.59 ps of skew per mV of pfet threshold difference (7.53 ps from a difference of 12.7 mV sigma). To reach 1 ps that difference must stay within about 1.7 mV (one sigma), so each inverter needs a threshold sigma of 1.2 mV. With the kit's 10.89 mV um for pfet_01v8_lvt this takes about 84 um2 of pfet gate per inverter, roughly 0.7 pF of input, which would slow the tap edge and raise the sensitivity again. The row is out of reach for an inverter pair driven from the starved edge of the delay cell. The best figure reached is 3.19 ps. The drawn default keeps the smallest input load of the three.
