* skimrail_logic through d_cosim, calibration against a lane 3 stand-in with its flip at code 90

.param vdd=1.8
.param target=90

* clock and reset
vclk clk_a 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_a 0 pwl(0 {vdd} 10n {vdd} 11n 0 1.03u 0 1.031u {vdd})

* lane 3 stand-in reads 1 above the target code, sampled on launch as the lane flip-flop would be
blane3 lane3_a 0 v = ((v(code6)*64 + v(code5)*32 + v(code4)*16 + v(code3)*8 + v(code2)*4
+ + v(code1)*2 + v(code0)) / {vdd} > {target} + 0.5) ? {vdd} : 0
alane3 [lane3_a] [lane3_d] bridge_in
aflop lane3_d launch_d null null q3 null flop
.model flop d_dff clk_delay=100p set_delay=100p reset_delay=100p

* other lanes held at a fixed thermometer pattern
vhigh high_a 0 {vdd}
vlow low_a 0 0
aconst [high_a low_a] [one zero] bridge_in

ainputs [clk_a rst_a] [clk rst_n] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p

* sequencer logic, with no recalibration, no override, droop level 4 and no minimum read
adut [zero one zero zero zero zero zero zero zero zero zero zero zero
+     zero zero zero q3 one one one rst_n clk]
+ [minimum2_d minimum1_d minimum0_d droop_d count2_d count1_d count0_d
+  cal_fail_d cal_done_d valid_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  code6_d code5_d code4_d code3_d code2_d code1_d code0_d cal_d launch_d] sequencer
.model sequencer d_cosim simulation="build/rtl/skimrail_logic_cosim.so" delay=100p

* outputs back to analog
aout [minimum2_d minimum1_d minimum0_d droop_d count2_d count1_d count0_d
+     cal_fail_d cal_done_d valid_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+     code6_d code5_d code4_d code3_d code2_d code1_d code0_d cal_d launch_d]
+    [minimum2 minimum1 minimum0 droop count2 count1 count0
+     cal_fail cal_done valid dout6 dout5 dout4 dout3 dout2 dout1 dout0
+     code6 code5 code4 code3 code2 code1 code0 cal launch] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

.control
set num_threads=1
tran 1n 15u

meas tran release_time when v(rst_a)=0.9 rise=1
meas tran done_time when v(cal_done)=0.9 rise=1
meas tran valid_area integ v(valid) from=0 to=15u
let done_ns = done_time * 1e9
let done_cycles = ceil((done_time - release_time) / 100n)
let pulses = valid_area / (1.8 * 100n)
let last = length(time) - 1
let final_code = (v(code6)[last]*64 + v(code5)[last]*32 + v(code4)[last]*16 + v(code3)[last]*8
+ + v(code2)[last]*4 + v(code1)[last]*2 + v(code0)[last]) / 1.8
let final_dout = (v(dout6)[last]*64 + v(dout5)[last]*32 + v(dout4)[last]*16 + v(dout3)[last]*8
+ + v(dout2)[last]*4 + v(dout1)[last]*2 + v(dout0)[last]) / 1.8
let fail_flag = v(cal_fail)[last] / 1.8
let final_count = (v(count2)[last]*4 + v(count1)[last]*2 + v(count0)[last]) / 1.8
let final_minimum = (v(minimum2)[last]*4 + v(minimum1)[last]*2 + v(minimum0)[last]) / 1.8
let droop_flag = v(droop)[last] / 1.8
echo "cal_done_ns = $&done_ns"
echo "cal_done_cycles = $&done_cycles"
echo "final_code = $&final_code"
echo "final_dout = $&final_dout"
echo "cal_fail = $&fail_flag"
echo "valid_pulses = $&pulses"
echo "final_count = $&final_count"
echo "final_minimum = $&final_minimum"
echo "droop = $&droop_flag"
.endc

.end
