* a netlist line that is neither device nor parasitic
.subckt odd a b
V0 a b 1
.ends
