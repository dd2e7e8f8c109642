.subckt prow d g vdd
XM1 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1
XM2 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1
.ends
