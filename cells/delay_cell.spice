.subckt delay_cell in out vn vp vdd vss
* STAGE 1
XPS1 pa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=12
XPW1 mid in pa1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5 m=2
XNW1 mid in na1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=2
XNS1 na1 vn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.7 W=3 m=2
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1

* STAGE 2
XPS2 pa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=12
XPW2 out mid pa2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5 m=2
XNW2 out mid na2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=2
XNS2 na2 vn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.7 W=3 m=2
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
