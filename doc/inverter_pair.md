# Matched inverter pair

`inverter_pair` holds two equal inverters, A and B, for the isolation buffers that the DLL puts between each tap and its trimmed stage. Each inverter has four nfet_01v8_lvt fingers of 0.42/0.15 um and four pfet_01v8_lvt fingers of 1.05/0.35 um. The pair is drawn so that A and B see the same layout, and it is judged on the difference of their output edges.

## Layout

Each strip holds six islands of two fingers S D S, all at one pitch: a dummy, then units A B B A, then a dummy. Every source contact therefore carries the current of one finger. When the units shared their source columns, the two end fingers of A had a contact to themselves and A ran 2.3 ps ahead of B on the extracted cell. The nfet strip sits in a p+ ring tied to `vss` and the pfet strip in an n+ ring in its n-well tied to `vdd`.

- A unit's gate bar is contacted in line with its drain column and leaves the strip on metal2 towards the middle of the cell. Its drain leaves on metal2 on the other side, towards the outside, so no input wire runs beside an output wire.
- The gaps between islands carry the joined source rails and a metal2 shield on them, so every unit has a rail on each side.
- A dummy's gates sit on its outer rail. Its drain belongs to the output of the inverter that does not sit beside it, the left dummy to `outB` and the right one to `outA`. An end unit then sees an output beyond its shield, as an inner unit does, and each output carries one dummy island on each strip.
- The wires of each group end on two metal3 bars, one per net, and all bars of one kind span one length. A supply bar on the shields closes each stack on the side of its ring. The nearer bar belongs to A on the nfet side and to B on the pfet side.
- Metal4 links join the nfet bar of each net to its pfet bar. The input links run between the strips beside the middle shield, and the output links run outside the rings, where their length adds little to a 40 fF load. Each link is as long as its partner and crosses the same bars.

| Port | Layer | Where |
|---|---|---|
| inA, inB | metal4 | the input links, left and right of the centre line between the strips |
| outA, outB | metal4 | the output links, left and right of the rings |
| vdd | metal1 | the top side of the n+ ring, labelled at the centre line |
| vss | metal1 | the bottom side of the p+ ring, labelled at the centre line |

The cell is 13.8 x 14.7 um. Magic extracts 24 devices: 16 fingers of the two inverters and 8 dummy fingers, which are in the netlist because their drains sit on the outputs. The rc extraction takes about 1.0 s, and one extracted pair with its 40 fF loads costs about 1.5 ms per time step in ngspice (1368 resistors), timed with Magic on signoff's extraction script and with ngspice's rusage on a 40 ns run.

## Bench

`benches/pair.sp` drives both inputs from one tap, the output of a delay cell loaded by the next cell of the line, as in the DLL. The delay cells are biased through the extracted `line_bias` and clocked at 250 MHz. In the same run, the shared operating point search of `benches/operating_point.ctl` sets the control voltage so that the driving cell's delay from a falling input to a falling tap, the edge that the DLL locks, lies within 1 ps of 500 ps, or else the run is void. Every edge is taken in the second clock period, after the line bias has settled from the start. Each output carries 40 fF, the input of a trimmed stage in the plan, because each pair output drives one trimmed stage and nothing else. The rising output edges follow the falling edge of the tap.

The final transient runs with a 5 ps maximum step. On commit 6d4fc4e, a run at a tenth of that step at tt leaves the edge differences unchanged at the bench's 0.001 ps resolution, and moves the output delays by about 0.1 ps and the driving cell's delay by 0.3 ps (the two runs of `tests/pair_step.test`).

## Results

Extracted cells with wire resistance, from `signoff run signoff/tiles.toml` on commit 6d4fc4e, on the tap of the lean delay cell (doc/delay_cell.md). The driving cell is held at 500 ps between falling edges by the shared search of `benches/operating_point.ctl`, and its output carries the next cell and the pair.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| offset, rising outputs (ps) | 0.015 | 0.016 | 0.015 | 0.2 |
| offset, falling outputs (ps) | 0.017 | 0.021 | 0.015 | |
| delay, tap falling to output rising (ps) | 368.3 | 356.8 | 350.3 | |
| delay, tap rising to output falling (ps) | 257.3 | 365.0 | 195.3 | |
| fall time of the tap, 80 to 20 % (ps) | 493.9 | 403.7 | 580.6 | |

| Figure | Value | Limit |
|---|---|---|
| sigma of t(outA) - t(outB), rising outputs, 40 samples at tt | 5.84 ps | 1 ps |
| sigma of t(outA) - t(outB), falling outputs, same samples | 6.21 ps | |
| effective input capacitance of one input, 1 ns ramp at tt (commit 5838756) | 18.7 fF, of which 10.8 fF is the devices | |
| wiring capacitance of the extracted cell | 39.5 fF | |

On the first delay cell's tap (commit 5838756) the spread was 9.10 ps on the rising outputs and 5.56 ps on the falling ones, and the tap fell in 543.2, 500.9 and 611.1 ps at tt, ss_hot and ff_cold.

The input capacitance is the charge that input A draws over a 1 ns ramp from 0 to 1.2 V, divided by 1.2 V, with input B at ground and both outputs on 40 fF. It was taken at tt with an ngspice probe deck on the extracted pair of commit 5838756; the deck is not in the repository.

The spread misses its row by a factor of nearly six and stays open with three recorded attempts (`doc/attempts/pair_sigma_*.md`). The rising output follows the starved falling edge of the tap and starts when the pfet turns on. At tt the tap falls at about 1.5 mV/ps between 45 and 55 % of the supply and rises at about 2.9 mV/ps, measured by hand on a copy of the tt deck of the run of commit 6d4fc4e, with the control voltage held at its locked 0.844 V. On the first delay cell (commit 5838756), a schematic probe of 24 samples a case, with the pair on a schematic delay cell at lock, gave 7.5 ps with the pfet threshold mismatch alone and 0.3 ps with the nfet's; that probe is not in the repository either. Scaled from that probe, reaching 1 ps would need about 84 um2 of pfet gate per inverter. The falling outputs follow the sharper rising edge of the tap, yet their spread is larger than that of the rising outputs, and no row judges it.

## Load on the line

Each input adds about 18.7 fF to a tap, the probe figure of commit 5838756. The delay benches carry one pair input on every tap, so the delay cell's rows are judged with it (doc/delay_cell.md). On the first delay cell (commit 5838756) the load took full drive at ss_hot with a 1.1 V supply from 425.9 to 449.0 ps. On the lean cell, full drive there gives 439.9 ps with the load in the run of commit 6d4fc4e.

## Options

`tiles::inverter_pair NAME ?-wn 0.42 -ln 0.15 -wp 1.05 -lp 0.35 -nf 4?` draws the pair. W and L are per finger and `-nf` is the number of fingers of each inverter on each strip. The device rules of `tiles::mos` apply, and `-nf` must be a multiple of 4, so that the units of two fingers run A B B A, repeated. The offset row is signed off for the default sizes. The two larger pairs of the attempt records met it as well (0.109 ps with `-nf 8`, 0.007 ps with `-nf 8 -wn 0.84 -wp 2.1`).
