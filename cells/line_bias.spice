.subckt line_bias vctrl vn vdd vss
* INPUTS
XIN1 g1 vctrl vss vss sky130_fd_pr__nfet_01v8_lvt L=6 W=0.42
XIN2 g1 vctrl vss vss sky130_fd_pr__nfet_01v8_lvt L=6 W=0.42
XWARM1 g1 vctrl sa vss sky130_fd_pr__nfet_01v8_lvt L=1 W=18
XWARM2 g1 vctrl sa vss sky130_fd_pr__nfet_01v8_lvt L=1 W=18
XDROP1 sa sa vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=18
XDROP2 sa sa vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=18

* PFET MIRROR, 1 TO 3
XREF1 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27
XREF2 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27
XCOPY1 vn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27
XCOPY2 vn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27
XCOPY3 vn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27
XCOPY4 vn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27
XCOPY5 vn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27
XCOPY6 vn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=27

* OUTPUT DIODE AND ITS SOURCE RESISTOR
XOUT1 vn vn sn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2.8
XOUT2 vn vn sn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2.8
XRES sn vss vss sky130_fd_pr__res_high_po_0p35 L=2.7
.ends
