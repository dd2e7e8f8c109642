# Unit capacitor trim array

`trim_array` is the 6-bit binary trim capacitor of a trimmed stage. Bit k holds 2^k cap_mim_m3_1 units of 1.0 x 1.0 um. The top plates of all active units join on the trimmed node `top`, and the bottom plates of each bit go through their own nfet_01v8_lvt switch to `vss`. Each switch is as wide as 0.5 um per unit of its bit (0.5 um for bit 0, 16 um for bit 5, all at L = 0.15 um), so that every bit keeps the same on-resistance and the same off-state fraction per unit. The switch gates take the full 1.2 V.

## Layout

The 64 units of the core form an 8 x 8 grid inside a border of 36 dummy units, 100 units in all. The core is filled in point-mirrored pairs, outer rows first: bit 5 takes the four outer rows, bit 4 the next two, and the two middle rows hold bits 3 to 0 and one spare unit. Every bit from 1 to 5 has its centroid exactly at the centre of the core. Bit 0 and the spare sit beside the centre, mirrored.

| Row of the core | Units, left to right |
|---|---|
| 7, 6 | bit 5 |
| 5 | bit 4 |
| 4 | 2 2 1 spare 3 3 3 3 |
| 3 | 3 3 3 3 0 1 2 2 |
| 2 | bit 4 |
| 1, 0 | bit 5 |

- Units are placed 2.48 um apart in a row and 2.785 um apart between rows. A MIM must keep 1.34 um from any bottom plate other than its own (capm.11 of the kit's Magic deck), and each bottom plate carries a via tab below it.
- Each run of units of one bit in a row shares one bottom plate. A via2 at the first unit of the run drops to a metal1 track below the row, and the tracks join one metal2 bus per bit at the right of the array. The buses run down to the drains of the switches.
- A metal4 bar over each row takes the top plates of the active units, and a spine left of the core joins the bars. The spine is the port `top`.
- A dummy unit has its top plate tied to its own bottom plate, so LVS drops it. The dummies are not tied to a supply.
- The six switches sit below the array in one p+ ring tied to `vss`. Each is a single finger with its gate contacted under its drain. The switches have no dummy gates, because every switch has its own width and none is matched finger for finger to another.

| Port | Layer | Where |
|---|---|---|
| top | metal4 | the spine left of the core |
| trim0 to trim5 | metal2 | the bottom edge, below each switch |
| vss | metal1 | the bottom side of the switch ring |

The cell is 27.1 x 48.1 um. Magic extracts the 6 switches and 100 MIM units, of which LVS keeps the 63 active ones. The rc extraction of the array took 3 s in `signoff run` on a configuration of the array alone (478 resistors).

## Options

`tiles::trim_array NAME ?-bits 6 -unit_w 1 -unit_l 1 -switch_w 0.5 -switch_l 0.15?` draws the array. The number of bits is a whole number from 1 to 8, the core has 2^floor(bits/2) rows and 2^ceil(bits/2) columns. The unit must meet the kit's MIM width of 1.0 um, and the switch width per unit and length meet the nfet rules of `tiles::mos`.

## Open

The trimmed stage (doc/trimmed_stage.md) holds the array. On the extracted stage the lower bits switch less than their weight, because each bit's bottom plates reach their switch through tracks and a bus of about the same length for every bit, so the steps spread from 0.81 to 4.26 ps at tt (trim bench on commit 67da682). The rows that judge the steps wait for wiring in proportion to each bit's units, or for the plates the other way round. The measurement that the trim bench runs on its per-code delays, `benches/trim_steps.tcl`, is written and tested (`tests/trim_steps.test`).
