# Delay at VDD, attempt 3

Starting from attempt 2, the NMOS starving devices (and the mirror NMOS with them) were made stronger, 2 x 3.25/1.6 um instead of 2 x 3/1.7 um, to trade lock-voltage margin at ff_cold for speed at ss_hot. The layout was drawn by `tiles::delay_cell delay_cell -ns_w 3.25 -ns_l 1.6` in a copy of the repository and passed DRC and LVS there.

Run: `signoff sim signoff/tiles.toml delay` on the extracted cell (capacitance only).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| delay with vctrl at VDD (ps) | 314.1 | 416.7 | 232.1 |
| vctrl for 500 ps (V) | 0.790 | 0.915 | 0.738 |

The lock voltage at ff_cold fell below 0.75 V while the delay at VDD at ss_hot was still 16.7 ps over 400 ps. Before this run, about 60 sizings were swept on a schematic annotated with the extracted junction areas and 1 to 6 fF of wiring per node (starving W/L, switch widths and lengths, PMOS starving width, mirror ratio, and an added NMOS path that conducts only near VDD). None met 400 ps at ss_hot with the lock voltage at ff_cold at 0.75 V or more and the delay sigma within 1 %. The scripts of that sweep are not kept in the repository.
