.subckt delay_line in out code0 code1 code2 code3 code4 code5 code6 vdd vss

* every stage charges its ramp node from vdd through long pfet legs once the falling edge before it
* turns the switch on, and a code bit high turns its own legs off, so only the edge that becomes the
* rising cp is starved; each bit has its own stage so that the delay is linear in the code

* input inverter, sized only for the base switch and reset
xinput_p edge_base in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_n edge_base in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* base stage: four legs always on; its trim moves T(64) without moving the steps, and centres the
* calibrated codes of slow silicon at 0 C and 1.71 V and fast silicon at 0 C and 1.89 V inside 10 to 117
* every leg is w 1 l 2, the sense pfet's length and one width bin, so leg ratios hold over corners
xbase_leg0 source_base vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbase_leg1 source_base vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbase_leg2 source_base vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbase_leg3 source_base vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches are 0.5 um a leg and resets minimum size in every stage
xbase_switch ramp_base edge_base source_base vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbase_reset ramp_base edge_base vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbase_trim ramp_base vss sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
* receivers of about 1 um^2 a device for matching, with a strong nmos so the next switch turns on fast
xbase_receive_p edge_bit0 ramp_base vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbase_receive_n edge_bit0 ramp_base vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the bit stages' loads set the LSB at about 0.61% of T(64), so those two ends of the ranges lie about
* 96 codes apart
* bit 0: one leg of six switched off, 1 LSB
xbit0_leg0 source_bit0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_leg1 source_bit0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_leg2 source_bit0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_leg3 source_bit0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_leg4 source_bit0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_leg5 source_bit0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_switch ramp_bit0 edge_bit0 source_bit0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbit0_reset ramp_bit0 edge_bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_unit0 ramp_bit0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit0_trim ramp_bit0 vss sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33
xbit0_receive_p edge_bit1 ramp_bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbit0_receive_n edge_bit1 ramp_bit0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1: one leg of seven, 2 LSB
xbit1_leg0 source_bit1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_leg1 source_bit1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_leg2 source_bit1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_leg3 source_bit1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_leg4 source_bit1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_leg5 source_bit1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_leg6 source_bit1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_switch ramp_bit1 edge_bit1 source_bit1 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xbit1_reset ramp_bit1 edge_bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_unit0 ramp_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit1_unit1 ramp_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit1_unit2 ramp_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit1_unit3 ramp_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit1_unit4 ramp_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit1_unit5 ramp_bit1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit1_receive_p edge_bit2 ramp_bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbit1_receive_n edge_bit2 ramp_bit1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2: one leg of four, 4 LSB
xbit2_leg0 source_bit2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2_leg1 source_bit2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2_leg2 source_bit2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2_leg3 source_bit2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2_switch ramp_bit2 edge_bit2 source_bit2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit2_reset ramp_bit2 edge_bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_unit0 ramp_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit2_trim ramp_bit2 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xbit2_receive_p edge_bit3 ramp_bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbit2_receive_n edge_bit3 ramp_bit2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3: two legs of six, 8 LSB
xbit3_leg0 source_bit3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_leg1 source_bit3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_leg2 source_bit3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_leg3 source_bit3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_leg4 source_bit3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_leg5 source_bit3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_switch ramp_bit3 edge_bit3 source_bit3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbit3_reset ramp_bit3 edge_bit3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_unit0 ramp_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit3_unit1 ramp_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit3_unit2 ramp_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit3_unit3 ramp_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit3_unit4 ramp_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit3_unit5 ramp_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit3_trim ramp_bit3 vss sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66
xbit3_receive_p edge_bit4 ramp_bit3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbit3_receive_n edge_bit4 ramp_bit3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4: three legs of six, 16 LSB
xbit4_leg0 source_bit4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_leg1 source_bit4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_leg2 source_bit4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_leg3 source_bit4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_leg4 source_bit4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_leg5 source_bit4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_switch ramp_bit4 edge_bit4 source_bit4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbit4_reset ramp_bit4 edge_bit4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_unit0 ramp_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit4_unit1 ramp_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit4_unit2 ramp_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit4_unit3 ramp_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit4_unit4 ramp_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit4_unit5 ramp_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit4_trim ramp_bit4 vss sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66
xbit4_receive_p edge_bit5 ramp_bit4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbit4_receive_n edge_bit5 ramp_bit4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 5: four legs of six, 32 LSB
xbit5_leg0 source_bit5 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit5_leg1 source_bit5 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit5_leg2 source_bit5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit5_leg3 source_bit5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit5_leg4 source_bit5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit5_leg5 source_bit5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit5_switch ramp_bit5 edge_bit5 source_bit5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbit5_reset ramp_bit5 edge_bit5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit5_unit0 ramp_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit5_unit1 ramp_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit5_unit2 ramp_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit5_unit3 ramp_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit5_unit4 ramp_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit5_unit5 ramp_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit5_trim ramp_bit5 vss sky130_fd_pr__cap_mim_m3_1 w=1.48 l=1.48
xbit5_receive_p edge_bit6 ramp_bit5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbit5_receive_n edge_bit6 ramp_bit5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 6: seven legs of eight, 64 LSB
* a single leg is left on when the bit is set; two legs of sixteen with a larger load made this step
* grow faster than bits 0 to 5 toward ss_cold and slower toward ff_hot
xbit6_leg0 source_bit6 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit6_leg1 source_bit6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit6_leg2 source_bit6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit6_leg3 source_bit6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit6_leg4 source_bit6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit6_leg5 source_bit6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit6_leg6 source_bit6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit6_leg7 source_bit6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit6_switch ramp_bit6 edge_bit6 source_bit6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbit6_reset ramp_bit6 edge_bit6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit6_unit0 ramp_bit6 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit6_unit1 ramp_bit6 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit6_unit2 ramp_bit6 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit6_unit3 ramp_bit6 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xbit6_trim ramp_bit6 vss sky130_fd_pr__cap_mim_m3_1 w=1.46 l=1.46
xbit6_receive_p out ramp_bit6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbit6_receive_n out ramp_bit6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line runs to the CP driver
cwire_out out vss 5f
.ends delay_line
