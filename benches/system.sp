skimrail system bench: calibration, power at 1.80 V, five rail levels and the lane 3 check
.include $ROOT/cells/skimrail.spice
.include $ROOT/benches/environment.sp

* rail: 1.80 V through calibration and the power window (samples 9 and 10), then a new level
* 0.58 us after launches 10, 12, 14 and so on, so each level is read by two samples and judged on the second
vrail rail_source 0 pwl(0 1.8 11.8u 1.8 11.9u 1.6 13.8u 1.6 13.9u 1.68 15.8u 1.68 15.9u 1.76
+ 17.8u 1.76 17.9u 1.84 19.8u 1.84 19.9u 1.9 21.8u 1.9 21.9u 1.725 23.8u 1.725 23.9u 1.755)

vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
vreset rst_n_a 0 pwl(0 0 1u 0 1.001u {vdd})

* test and monitor inputs at their defaults: no recalibration, no override, droop level 0, no read
vlogic_low logic_low_a 0 0

* sequencer logic through d_cosim; count, droop and minimum stay digital and unread
abridge_in [clk rst_n_a q0_seq q1_seq q2_seq q3_seq q4_seq q5_seq q6_seq logic_low_a]
+ [clk_d rst_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d low_d] bridge_in
asequencer [low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ q6_d q5_d q4_d q3_d q2_d q1_d q0_d rst_d clk_d]
+ [minimum2_d minimum1_d minimum0_d droop_d count2_d count1_d count0_d
+ cal_fail_d cal_done_d valid_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d cal_d launch_d] sequencer
abridge_out [launch_d cal_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d
+ cal_done_d cal_fail_d valid_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d]
+ [launch_src cal_src code0_src code1_src code2_src code3_src code4_src code5_src code6_src
+ cal_done_a cal_fail_a valid_a dout0_a dout1_a dout2_a dout3_a dout4_a dout5_a dout6_a] bridge_out

.model sequencer d_cosim simulation="$ROOT/build/rtl/skimrail_logic_cosim.so"
.model bridge_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* gear, as in the lane benches, because with the trapezoidal rule the calibrated code moved by
* several LSB with the step and tolerance settings
.options method=gear trtol=1

.control
save v(clk) v(rst_n_a) v(launch) v(cal_done_a) v(cal_fail_a) v(valid_a) v(dout0_a) v(dout1_a) v(dout2_a) v(dout3_a) v(dout4_a) v(dout5_a) v(dout6_a) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(vmon) v(vdd) v(vref) i(vpin_vdd) i(vpin_vmon) i(vpin_vref)
tran 0.2n 25.6u 0 5n
set wr_singlescale
set wr_vecnames
wrdata system.txt v(clk) v(rst_n_a) v(launch) v(cal_done_a) v(cal_fail_a) v(valid_a) v(dout0_a) v(dout1_a) v(dout2_a) v(dout3_a) v(dout4_a) v(dout5_a) v(dout6_a) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(vmon) v(vdd) v(vref) i(vpin_vdd) i(vpin_vmon) i(vpin_vref)
rusage time
.endc
.end
