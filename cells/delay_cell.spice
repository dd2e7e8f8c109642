.subckt delay_cell in out vn vp vdd vss
* STAGE 1
XPS1A pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1B pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1C pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1D pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1E pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1F pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1G pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1H pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1I pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1J pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1K pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS1L pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPW1A mid in pa1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XPW1B mid in pa1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XNW1A mid in na1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3
XNW1B mid in na1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3
XNS1A na1 vn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.7 W=3
XNS1B na1 vn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.7 W=3
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1

* STAGE 2
XPS2A pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2B pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2C pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2D pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2E pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2F pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2G pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2H pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2I pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2J pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2K pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPS2L pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5
XPW2A out mid pa2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XPW2B out mid pa2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XNW2A out mid na2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3
XNW2B out mid na2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3
XNS2A na2 vn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.7 W=3
XNS2B na2 vn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.7 W=3
XC2 out vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1

* DUMMIES ON THE SWITCH STRIPS
XDP1A pa1 pa1 pa1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XDP1B pa1 pa1 pa1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XDN1A na1 na1 na1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3
XDN1B na1 na1 na1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3
XDP2A pa2 pa2 pa2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XDP2B pa2 pa2 pa2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XDN2A na2 na2 na2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3
XDN2B na2 na2 na2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3
.ends
