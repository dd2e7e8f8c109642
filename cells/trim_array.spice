.subckt trim_array top trim0 trim1 trim2 trim3 trim4 trim5 vss
* BIT 0
XS0 b0 trim0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5
XC0_0 top b0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
* BIT 1
XS1 b1 trim1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XC1_0 top b1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC1_1 top b1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
* BIT 2
XS2 b2 trim2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2
XC2_0 top b2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC2_1 top b2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC2_2 top b2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC2_3 top b2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
* BIT 3
XS3 b3 trim3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
XC3_0 top b3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC3_1 top b3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC3_2 top b3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC3_3 top b3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC3_4 top b3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC3_5 top b3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC3_6 top b3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC3_7 top b3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
* BIT 4
XS4 b4 trim4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
XC4_0 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_1 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_2 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_3 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_4 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_5 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_6 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_7 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_8 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_9 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_10 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_11 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_12 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_13 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_14 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4_15 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
* BIT 5
XS5 b5 trim5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16
XC5_0 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_1 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_2 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_3 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_4 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_5 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_6 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_7 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_8 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_9 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_10 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_11 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_12 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_13 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_14 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_15 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_16 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_17 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_18 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_19 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_20 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_21 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_22 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_23 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_24 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_25 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_26 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_27 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_28 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_29 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_30 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5_31 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
.ends
