.subckt trim_array top trim0 trim1 trim2 trim3 trim4 trim5 vss
* BIT 0, ONE RUN IN THE UPPER CENTRE ROW
XS_b0 b0 trim0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5
XC_b0_0 top b0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
* BIT 1, ONE UNIT IN EACH CENTRE ROW
XS_b1_low b1_low trim1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5
XC_b1_low_0 top b1_low sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS_b1_high b1_high trim1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5
XC_b1_high_0 top b1_high sky130_fd_pr__cap_mim_m3_1 W=1 L=1
* BIT 2, A RUN OF TWO IN EACH CENTRE ROW
XS_b2_low b2_low trim2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XC_b2_low_0 top b2_low sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b2_low_1 top b2_low sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS_b2_high b2_high trim2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XC_b2_high_0 top b2_high sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b2_high_1 top b2_high sky130_fd_pr__cap_mim_m3_1 W=1 L=1
* BIT 3, A RUN OF FOUR IN EACH CENTRE ROW
XS_b3_low b3_low trim3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2
XC_b3_low_0 top b3_low sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b3_low_1 top b3_low sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b3_low_2 top b3_low sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b3_low_3 top b3_low sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS_b3_high b3_high trim3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2
XC_b3_high_0 top b3_high sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b3_high_1 top b3_high sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b3_high_2 top b3_high sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b3_high_3 top b3_high sky130_fd_pr__cap_mim_m3_1 W=1 L=1
* BIT 4
XS_b4 b4 trim4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
XC_b4_0 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_1 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_2 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_3 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_4 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_5 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_6 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_7 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_8 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_9 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_10 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_11 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_12 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_13 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_14 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b4_15 top b4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
* BIT 5
XS_b5 b5 trim5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16
XC_b5_0 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_1 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_2 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_3 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_4 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_5 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_6 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_7 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_8 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_9 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_10 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_11 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_12 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_13 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_14 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_15 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_16 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_17 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_18 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_19 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_20 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_21 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_22 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_23 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_24 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_25 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_26 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_27 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_28 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_29 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_30 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC_b5_31 top b5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
.ends
