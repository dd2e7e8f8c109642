* a device the estimate does not know
.subckt other a b
X0 a b sky130_fd_pr__res_xhigh_po w=0.35 l=2
.ends
