# ondie-phase-tiles

ondie-phase-tiles is a Magic Tcl library of layout primitives for the SkyWater sky130 nfet_01v8_lvt and pfet_01v8_lvt at a 1.2 V supply. Each primitive is drawn with its dummies, its guard ring and its matched wiring in the same call, and each has a hand-written SPICE netlist and ngspice testbenches. The library is loaded into Magic with `package require tiles`.

The first release assembles from these primitives an 8-phase 250 MHz DLL with a trimmed buffer on each phase, and the sampler pair and dynamic comparator that front the zero-crossing skew detector of "A Multiphase Timing-Skew Calibration Technique Using Zero-Crossing Detection". A Tcl model of that paper's calibration loop sets the trim codes from phase edges measured in ngspice.

## Cells

| Cell | Layout script | Netlist | What it is |
|---|---|---|---|
| nrow | layout/nrow.tcl | cells/nrow.spice | nfet_01v8_lvt row with dummies in a p+ ring |
| prow | layout/prow.tcl | cells/prow.spice | pfet_01v8_lvt row with dummies in an n-well with an n+ ring |
| delay_cell | layout/delay_cell.tcl | cells/delay_cell.spice | two inverters starved on the NMOS side, narrow switches stacked on wide starving fingers |
| line_bias | layout/line_bias.tcl | cells/line_bias.spice | turns the DLL's control voltage into the starving bias vn |
| inverter_pair | layout/inverter_pair.tcl | cells/inverter_pair.spice | two matched inverters A and B, interleaved D A B B A D, for the isolation buffers |
| trim_array | layout/trim_array.tcl | cells/trim_array.spice | 6-bit binary MIM trim capacitor in a common-centroid grid with a dummy border, a switch per run of units for the low bits and per bit for the high ones |
| trimmed_stage | layout/trimmed_stage.tcl | cells/trimmed_stage.spice | stage starved on its falling edge with the trim array on its node and an output driver |

Datasheets are in doc/delay_cell.md, doc/line_bias.md, doc/inverter_pair.md, doc/trim_array.md and doc/trimmed_stage.md. doc/chain.md holds a study of the DLL's parts together, open loop, run by hand.

The sign-off's corners are tt at 27 C, ss at 125 C and ff at -40 C with a 1.2 V supply, and its rows at 1.1 V are judged at ss and 125 C. The datasheets' figures hold there, unless a figure names another corner. At ss, -40 C and 1.1 V the line does not reach one period at full drive, so the DLL cannot lock there.

## Use

On a fresh machine, from the repository root:

    make              # builds the GDS of every cell from its Tcl source into build/
    make guard-rings  # checks that every gate of every built cell sits inside its guard ring
    make test         # runs the Tcl tests, builds every cell, runs the guard-ring check and runs signoff

The project needs magic, netgen, ngspice, klayout, tclsh with tcllib, and the sky130A kit under `$PDK_ROOT`. Sign-off is the command `signoff`, which is installed and tested on the machine and configured here in `signoff/*.toml`. Only its last line `SIGNOFF PASS` is signed off. What is not met yet is listed in `signoff/pending`, which CI prints.

The guard-ring check, `checks/guard_rings.py`, is the project's own. It reads a GDS with KLayout and fails on every nfet gate that no closed p+ ring tied to `vss` surrounds within the kit's latch-up distance, and on every pfet gate that no closed n+ ring tied to `vdd` in the same n-well surrounds. It runs in the Python that `PYTHON_EXE` names, or else `python3`, which must import the klayout module.

## Drawing with the library

From your own Magic Tcl script, with the kit's magicrc loaded:

    lappend auto_path /path/to/ondie-phase-tiles/tiles
    package require tiles

Every size is in um on the 5 nm grid. Each proc draws its own Magic cell, returns a dict of its port boxes, and refuses a bad value with a message before it draws anything. A call that stops part-way deletes the cells it had opened. Only `tiles::delay_cell`, `tiles::line_bias`, `tiles::inverter_pair`, `tiles::trim_array` and `tiles::trimmed_stage` draw their own guard rings; around the others, call `tiles::guard_ring`.

| Proc | Draws | Options and ranges |
|---|---|---|
| `tiles::mos NAME TYPE L W NF ?-dummies 0/1?` | one strip of NF fingers with shared source and drain, a dummy at each end, gate bar and straps | TYPE nfet_01v8_lvt (L at least 0.15) or pfet_01v8_lvt (L at least 0.35), W at least 0.42 per finger, NF at least 1 |
| `tiles::strip NAME TYPE W SEQUENCE` | one strip of mixed gates: SEQUENCE runs column, gate, column, ..., column; a column is a net or `-` for an uncontacted gap, a gate is `{net L}` or `{net L W}` | as for `tiles::mos`; a narrower gate lies along the strip's top edge and meets a gate of another width only across a `-`; gate heads are left to the caller |
| `tiles::guard_ring NAME p/n INNER ?-space S? ?-width W?` | a closed p+ ring for VSS, or an n+ ring in an n-well for VDD, around the box INNER | S at least 0.27, W at least 0.41, no point of INNER more than 15 um from the ring |
| `tiles::mim NAME W L ?-contact area/right?` | a cap_mim_m3_1 with its plates on met3 and met4 | W and L at least 1.0 |
| `tiles::poly_resistor NAME L` | an upright res_high_po_0p35 with a contacted head at each end | L at least 0.51 (the L that Magic extracts) |
| `tiles::delay_cell NAME ?options?` | the delay cell with its rings | `-pw1_w 2.5 -pw2_w 2.5 -pw_l 0.35 -nw1_w 2.4 -nw2_w 2.4 -nw_l 0.15 -ns_w 8 -ns1_l 0.9 -ns2_l 0.9 -cap_w 2.2 -cap_l 2.2`; two starving fingers of at least 10 um2 in each stage, switches no wider than ns_w, ns1_l and ns2_l at least 0.49 and together at least 4 pw_l - 2 nw_l + 0.43 (0.115 more for each stage whose switch is as wide as ns_w), a MIM on mid of at least 1 x 1 um or none with `-cap_w 0 -cap_l 0` |
| `tiles::line_bias NAME ?options?` | the line bias with its rings | `-in_w 0.42 -in_l 6 -warm_w 18 -warm_l 1 -mirror_w 27 -mirror_l 0.5 -mirror_ratio 3 -out_w 2.8 -out_l 1 -res_l 2.7`; mirror ratio a whole number from 1 to 8 |
| `tiles::inverter_pair NAME ?options?` | two matched inverters in islands of two fingers, D A B B A D on each strip, with shields, equal wiring and their rings | `-wn 0.42 -ln 0.15 -wp 1.05 -lp 0.35 -nf 4`; W and L per finger, nf the fingers of each inverter on each strip, a multiple of 4 |
| `tiles::trim_array NAME ?options?` | a binary array of MIM units, bit k holding 2^k, common-centroid with a dummy border, switched to vss by nfets in two rings, with balance plates that even out each bit's off-state capacitance | `-bits 6 -unit_w 1 -unit_l 1 -switch_w 0.5 -switch_l 0.15 -balance {2 2.4 3 10 4 34.7 5 64}`; bits from 1 to 8, switch W per unit of each bit, balance in um2 of plate per bit |
| `tiles::trimmed_stage NAME ?options?` | the trimmed stage with its rings, its bars between them and a trim array beside it | `-starve_w 16 -starve_l 1 -starve_nf 5 -switch_w 4 -switch_l 0.15 -switch_nf 4 -pull_w 8 -pull_l 0.35 -driver_wn 4 -driver_ln 0.15 -driver_wp 4 -driver_lp 0.35`, and the trim array's `-bits -unit_w -unit_l -balance` with `-trim_w` for its switch width per unit; drawn cleanly near the defaults only |
| `tiles::new_cell NAME`, `tiles::place INSTANCE CELL X Y ?ORIENT?`, `tiles::label PORT NET`, `tiles::write CELL GDS_FOLDER MAG_FOLDER` | assembly: open a cell, place a drawn cell (N, S, E, W, FN, FS), label a port box, write GDS and .mag | a name must be non-empty, hold no whitespace, and not be a cell that is still being drawn |
