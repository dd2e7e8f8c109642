* a small extracted subcircuit for the load of net mid
.subckt small in mid out vdd vss
X0 mid in vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=0.5 ps=3 w=2 l=0.15
X1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=6 as=2 ps=6 w=4 l=0.35
X2 out mid__a_1_2t0 vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X3 mid__a_1_2t1 vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
R0 mid mid__a_1_2t0 10.5
R1 mid__a_1_2t0 mid__a_1_2t1 3.2
C0 mid vss 1.5f
C1 mid__a_1_2t0 out 0.25f
C2 mid__a_1_2t1 node 2f
C3 in out 9f
.ends
