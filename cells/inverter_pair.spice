.subckt inverter_pair inA inB outA outB vdd vss
* INVERTER A
XNA1 outA inA vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XNA2 outA inA vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XNA3 outA inA vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XNA4 outA inA vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XPA1 outA inA vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05
XPA2 outA inA vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05
XPA3 outA inA vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05
XPA4 outA inA vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05

* INVERTER B
XNB1 outB inB vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XNB2 outB inB vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XNB3 outB inB vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XNB4 outB inB vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XPB1 outB inB vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05
XPB2 outB inB vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05
XPB3 outB inB vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05
XPB4 outB inB vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05

* END DUMMIES, EACH ON THE OUTPUT OF THE INVERTER THAT DOES NOT SIT BESIDE IT
XDNB1 outB vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XDNB2 outB vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XDPB1 outB vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05
XDPB2 outB vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05
XDNA1 outA vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XDNA2 outA vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XDPA1 outA vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05
XDPA2 outA vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05
.ends
