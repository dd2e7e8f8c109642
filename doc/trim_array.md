# Unit capacitor trim array

`trim_array` is the 6-bit binary trim capacitor of a trimmed stage. Bit k holds 2^k cap_mim_m3_1 units of 1.0 x 1.0 um. The top plates of all units join on the trimmed node `top`, and the bottom plates of each bit go through nfet_01v8_lvt switches to `vss`, 0.5 um of switch width per unit in every bit, all at L = 0.15 um with the gate at the full 1.2 V.

A bit that is off leaves its bottom plates floating. Every femtofarad from those plates to ground then sits in series with the bit's units, and the bit gains only the share C_unit / (C_unit + C_off) of each unit when its switch closes. The carry from code 31 to 32 compares 32 units of bit 5 with 31 units of the bits below, so a 1 % difference in that share between bit 5 and the rest moves the carry step by about a third of a step. Plates and wires of two bits that face each other couple the bits, and the coupling counts only when one of them is on, which again moves the steps at the carries. The layout is built to keep C_off per unit equal in every bit and the coupling between bits small.

## Layout

The 64 units of the core form an 8 x 8 grid inside a border of 36 dummy units. The core is filled in point-mirrored pairs, outer rows first, so that every bit from 1 to 5 has its centroid exactly at the centre. Bit 4 takes the outer rows and bit 5 the four rows between them and the centre. The plates of bit 5 then face those of bit 4 about as long as those of all lower bits together, and the two couplings shift the carry steps in opposite directions.

| Row of the core | Units, left to right |
|---|---|
| 7 | bit 4 |
| 6, 5 | bit 5 |
| 4 | 2 2 1 spare 3 3 3 3 |
| 3 | 3 3 3 3 0 1 2 2 |
| 2, 1 | bit 5 |
| 0 | bit 4 |

- Units are 2.48 um apart in a row and 2.785 um apart between rows, except across the channel and the centre gap. A MIM must keep 1.34 um from any bottom plate other than its own (capm.11 of the kit's Magic deck). The rows of bit 4 stand 1.5 um further from those of bit 5, which weakens the coupling of their plates.
- A channel runs down the middle of the core between columns 3 and 4. Units of one owner side by side in a half row share one bottom plate.
- Bits 0 to 3 lie in the two centre rows. Each of their runs has its own switch, placed in the gap between the two rows right at the run and joined to it by a via tab of one unit. The lower row's switches are turned over so that all gates face a band of four gate lines in the middle of the gap, and one p+ ring holds all seven switches. Bit 1, 2 and 3 each have one run in each row, so their switches come in two halves of equal width.
- Bits 4 and 5 fill whole half rows. Each half row drops from a tab at its channel end to a track under the row, which runs to the bit's lane in the channel. Bit 5 has its lane on the left and bit 4 on the right, so no two lanes run side by side. The lanes run down to the two remote switches below the core, in a second p+ ring.
- A metal4 bar over each row takes the top plates of every unit, and a spine left of the core joins the bars. The spine is the port `top`. The dummies have their bottom plates tied to their top plates, so LVS drops them, and through the bars they sit on the node. The outer bits then face the node at the border, not floating metal.
- What is left of the difference in C_off per unit is made up by balance plates: a metal2 plate on the bit's net over a metal1 plate on the ring. Bits 2 and 3 have them inside the centre ring beside their switches, bits 4 and 5 beside the lower ring. Their areas are the option `-balance` (um2 of metal2 per bit).

| Port | Layer | Where |
|---|---|---|
| top | metal4 | the spine left of the core |
| trim0 to trim5 | metal2 | the bottom edge; bits 0 to 3 run down the channel, bits 4 and 5 below their switches |
| vss | metal1 | the bottom side of the lower ring, joined to the centre ring by a metal2 line in the channel |

The cell is 28.4 x 58.8 um. Magic extracts the 9 switches and 100 MIM units, of which LVS keeps the 63 active ones; the rc extraction took about 2 s (932 resistors and 113.9 fF of wiring in `signoff run signoff/tiles.toml` on commit 803f667).

## Balance

The balance areas were set on the extracted array alone, on the working tree before commit 803f667. An AC bench at 100 MHz (each bottom plate biased to 0.45 V through 1 Gohm, so that a floating plate has a defined DC point) gave the node capacitance at every code, and a lumped model of the extracted bit nets (each bit's units, its ground capacitance and its couplings to the other bits) reproduced the 63 steps of each of the last three layouts below within 0.006 fF rms (0.09 fF for the one before them, whose dummies floated). The model was used to find the extra ground capacitance that each bit needed, and the plates were drawn, extracted and measured again. Neither the AC bench nor the model is part of the repository; the trim bench on the extracted stage is what the rows judge.

Steps of the node capacitance over the 64 codes, from that AC bench, for the layouts that were tried in turn:

| Layout | Smallest step / mean | Largest step / mean |
|---|---|---|
| switches in one row below the core, one bus per bit (the layout of commit 3b71c65) | 0.30 | 3.74 |
| a channel in the middle with one ring for the low bits, grounded lines between the lanes | -0.03 | 1.74 |
| one switch per run in the centre gap, one lane per high bit, bit 4 outermost | 0.75 | 2.12 |
| the same with the dummies on the node | 0.82 | 1.98 |
| the same with bit 4's rows spread by 1.5 um | 0.83 | 1.56 |
| the same with the balance plates of the defaults | 0.90 | 1.14 |

## Options

`tiles::trim_array NAME ?-bits 6 -unit_w 1 -unit_l 1 -switch_w 0.5 -switch_l 0.15 -balance {2 2.4 3 10 4 34.7 5 64}?` draws the array. The number of bits is a whole number from 1 to 8; the core has 2^floor(bits/2) rows and 2^ceil(bits/2) columns. The unit must meet the kit's MIM width of 1.0 um, the switch width per unit and length meet the nfet rules of `tiles::mos`, and each bit named in `-balance` must exist. The balance areas of the defaults belong to the default sizes; another size needs its own. Arrays of 1, 2, 3, 4, 5, 7 and 8 bits without balance plates draw (`tests/trim_array_params.test`) and were clean in Magic's DRC, and those of 1, 3, 4 and 8 bits also in `signoff run --only drc`, on the working tree after commit 43d1f82. Only the 6-bit array has a schematic, so only it is checked by LVS and signed off.
