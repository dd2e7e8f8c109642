.SUBCKT cell a b
x0 a b b b sky130_fd_pr__nfet_01v8_lvt w=1 l=1
x1 a b b b sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X2 a b b b sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X3 a b b sky130_fd_pr__res_high_po_0p35 l=4
.ENDS
