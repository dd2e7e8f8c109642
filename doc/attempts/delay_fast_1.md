# Delay at VDD, attempt 1

Sizing: PMOS starving 12 x 5/1 um, PMOS switch 2 x 2.5/0.35 um, NMOS switch 2 x 3/0.15 um, NMOS starving 2 x 3/1.7 um, 1 x 1 um MIM per stage. The testbench bias mirror gave the PMOS starving devices twice the reference current (diode of 6 x 5/1 um).

Run: `signoff run signoff/tiles.toml` on the extracted cell (capacitance only).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| delay with vctrl at VDD (ps) | 334.8 | 444.8 | 247.2 |
| vctrl for 500 ps (V) | 0.835 | 1.009 | 0.769 |

Both rows missed at ss_hot. At VDD the mirror NMOS runs in triode and leaves vp at about 0.39 V, so the PMOS stages gain little from the higher control voltage.
