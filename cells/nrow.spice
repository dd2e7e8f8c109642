.subckt nrow d g vss
XM1 d g vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1
XM2 d g vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1
.ends
