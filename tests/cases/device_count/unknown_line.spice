.subckt cell a b
X0 a b b b sky130_fd_pr__nfet_01v8_lvt w=1 l=1
M1 a b b b nmos w=1 l=1
.ends
