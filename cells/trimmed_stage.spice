.subckt trimmed_stage in out vn trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
* TRIMMED NODE, STARVED ON ITS FALLING EDGE
XS1 x in na vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
XS2 x in na vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
XS3 x in na vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
XS4 x in na vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
XN1 na vn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=16
XN2 na vn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=16
XN3 na vn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=16
XN4 na vn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=16
XN5 na vn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.45 W=16
XP1 x in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8
Xtrim x trim0 trim1 trim2 trim3 trim4 trim5 vss trim_array

* OUTPUT DRIVER
XDN out x vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
XDP out x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4
.ends
