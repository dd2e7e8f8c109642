* a netlist with devices but no subcircuit
X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1
