* three devices, extracted style
.subckt cell in out vdd vss
X0 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.28 as=1.4
+ ps=10.28 w=10 l=0.35
X1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
X2 out vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
R0 out out__a 12.5
C0 out vss 1.2e-15
c1 in vss 0.5e-15
.ends
