.subckt line_bias vctrl vn vdd vss
* INPUTS
XIN1 g1 vctrl vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=0.63
XIN2 g1 vctrl vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=0.63
XWARM1 g1 vctrl sa vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4.2
XWARM2 g1 vctrl sa vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4.2
XDROP1 sa sa vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4.2
XDROP2 sa sa vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4.2

* PFET MIRROR, 1 TO 2
XREF1 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=28
XREF2 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=28
XCOPY1 vn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=28
XCOPY2 vn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=28
XCOPY3 vn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=28
XCOPY4 vn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=28

* OUTPUT DIODE AND ITS SOURCE RESISTOR
XOUT1 vn vn sn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2.8
XOUT2 vn vn sn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2.8
XRES sn vss vss sky130_fd_pr__res_high_po_0p35 L=2.7
.ends
