* board and package around the core, shared by the lane and system benches

* clean supply, probed at the pin
vsupply vdd_pad 0 dc {vdd}
rsupply vdd_pad vdd_pin 0.5
vpin_vdd vdd_pin vdd 0

* boundary cells run from their own supply, so their power is not the IP's
vboundary vio 0 dc {vdd}

* reference through the highest source impedance that the IP accepts, and its pad
vreference vref_source 0 dc {vref}
rreference vref_source vref_wire 1k
lreference vref_wire vref_pad 2n
cpad_vref vref_pad 0 1p
vpin_vref vref_pad vref 0

* rail package and decoupling; the stimulus vrail drives rail_source
rpackage rail_source rail_wire 0.1
lpackage rail_wire rail_die 1n
rdecoupling rail_die rail_cap 0.5
cdecoupling rail_cap 0 2n
vpin_vmon rail_die vmon 0

* clock from a 50 ohm source into the pad
rclock clock_source clk_pad 50
cpad_clock clk_pad 0 1p

* sequencer clock tree stand-in: about 100 fF of kit clock-cell inputs
xclock_load0 clk 0 0 vio vio clock_load0 sky130_fd_sc_hd__clkinv_8
xclock_load1 clk 0 0 vio vio clock_load1 sky130_fd_sc_hd__clkinv_8
xclock_load2 clk 0 0 vio vio clock_load2 sky130_fd_sc_hd__clkinv_8
xclock_load3 clk 0 0 vio vio clock_load3 sky130_fd_sc_hd__clkinv_8
xclock_load4 clk 0 0 vio vio clock_load4 sky130_fd_sc_hd__clkinv_8

* sequencer outputs through kit buffers
xbuffer_launch launch_src 0 0 vio vio launch sky130_fd_sc_hd__buf_2
xbuffer_cal cal_src 0 0 vio vio cal sky130_fd_sc_hd__buf_2
xbuffer_code0 code0_src 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_src 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuffer_code2 code2_src 0 0 vio vio code2 sky130_fd_sc_hd__buf_2
xbuffer_code3 code3_src 0 0 vio vio code3 sky130_fd_sc_hd__buf_2
xbuffer_code4 code4_src 0 0 vio vio code4 sky130_fd_sc_hd__buf_2
xbuffer_code5 code5_src 0 0 vio vio code5 sky130_fd_sc_hd__buf_2
xbuffer_code6 code6_src 0 0 vio vio code6 sky130_fd_sc_hd__buf_2

* lane outputs into kit cell inputs
xreceiver_q0 q0 0 0 vio vio q0_seq sky130_fd_sc_hd__buf_1
xreceiver_q1 q1 0 0 vio vio q1_seq sky130_fd_sc_hd__buf_1
xreceiver_q2 q2 0 0 vio vio q2_seq sky130_fd_sc_hd__buf_1
xreceiver_q3 q3 0 0 vio vio q3_seq sky130_fd_sc_hd__buf_1
xreceiver_q4 q4 0 0 vio vio q4_seq sky130_fd_sc_hd__buf_1
xreceiver_q5 q5 0 0 vio vio q5_seq sky130_fd_sc_hd__buf_1
xreceiver_q6 q6 0 0 vio vio q6_seq sky130_fd_sc_hd__buf_1

xdut vdd 0 vmon vref clk_pad clk launch cal
+ code0 code1 code2 code3 code4 code5 code6 q0 q1 q2 q3 q4 q5 q6 skimrail
