.subckt delay_cell in out vn vdd vss
* STAGE 1
XPW1A mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XPW1B mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XNW1A mid in na1a vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.4
XNS1A na1a vn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.9 W=8
XNW1B mid in na1b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.4
XNS1B na1b vn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.9 W=8
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2

* STAGE 2
XPW2A out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XPW2B out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5
XNW2A out mid na2a vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.4
XNS2A na2a vn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.9 W=8
XNW2B out mid na2b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.4
XNS2B na2b vn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.9 W=8
.ends
