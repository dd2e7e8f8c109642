# ondie-phase-tiles

ondie-phase-tiles is a Magic Tcl library of layout primitives for the SkyWater sky130 nfet_01v8_lvt and pfet_01v8_lvt at a 1.2 V supply. Each primitive is drawn with its dummies, its guard ring and its matched wiring in the same call, and each has a hand-written SPICE netlist and ngspice testbenches. The library is loaded into Magic with `package require tiles`.

The first release assembles from these primitives an 8-phase 250 MHz DLL with a trimmed buffer on each phase, and the sampler pair and dynamic comparator that front the zero-crossing skew detector of "A Multiphase Timing-Skew Calibration Technique Using Zero-Crossing Detection". A Tcl model of that paper's calibration loop sets the trim codes from phase edges measured in ngspice.

## Cells

| Cell | Layout script | Netlist | What it is |
|---|---|---|---|
| nrow | layout/nrow.tcl | cells/nrow.spice | nfet_01v8_lvt row with dummies in a p+ ring |
| prow | layout/prow.tcl | cells/prow.spice | pfet_01v8_lvt row with dummies in an n-well with an n+ ring |
| delay_cell | layout/delay_cell.tcl | cells/delay_cell.spice | two current-starved inverters with MIM loads |

## Use

On a fresh machine, from the repository root:

    make          # builds the GDS of every cell from its Tcl source into build/
    make test     # runs the Tcl tests, builds every cell and runs signoff on every configuration

The project needs magic, netgen, ngspice, klayout, tclsh with tcllib, and the sky130A kit under `$PDK_ROOT`. Sign-off is the command `signoff`, which is installed and tested on the machine and configured here in `signoff/*.toml`. Only its last line `SIGNOFF PASS` is signed off. What is not met yet is listed in `signoff/pending`, which CI prints.
