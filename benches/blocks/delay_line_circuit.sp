* delay line and clock buffers with their neighbours as loads, shared by the delay line decks

* clean supply, with a probe for each block
vsupply vdd_pad 0 dc {vdd}
rsupply vdd_pad vdd 0.5
vpin_line vdd vdd_line 0
vpin_buffers vdd vdd_buffers 0

* sequencer outputs through kit buffers on their own supply; each deck drives launch_source
vboundary vio 0 dc {vdd}
vcal cal_source 0 dc 0
vcode0 code0_source 0 dc 0
vcode1 code1_source 0 dc 0
vcode2 code2_source 0 dc 0
vcode3 code3_source 0 dc 0
vcode4 code4_source 0 dc 0
vcode5 code5_source 0 dc 0
vcode6 code6_source 0 dc 0
xbuffer_launch launch_source 0 0 vio vio launch sky130_fd_sc_hd__buf_2
xbuffer_cal cal_source 0 0 vio vio cal sky130_fd_sc_hd__buf_2
xbuffer_code0 code0_source 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_source 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuffer_code2 code2_source 0 0 vio vio code2 sky130_fd_sc_hd__buf_2
xbuffer_code3 code3_source 0 0 vio vio code3 sky130_fd_sc_hd__buf_2
xbuffer_code4 code4_source 0 0 vio vio code4 sky130_fd_sc_hd__buf_2
xbuffer_code5 code5_source 0 0 vio vio code5 sky130_fd_sc_hd__buf_2
xbuffer_code6 code6_source 0 0 vio vio code6 sky130_fd_sc_hd__buf_2

* clock_source from each deck through 50 ohm into the pad, and the sequencer clock pins
rclock clock_source clk_pad 50
cpad_clock clk_pad 0 1p
xclock_load0 clk 0 0 vio vio clock_load0 sky130_fd_sc_hd__clkinv_8
xclock_load1 clk 0 0 vio vio clock_load1 sky130_fd_sc_hd__clkinv_8
xclock_load2 clk 0 0 vio vio clock_load2 sky130_fd_sc_hd__clkinv_8
xclock_load3 clk 0 0 vio vio clock_load3 sky130_fd_sc_hd__clkinv_8
xclock_load4 clk 0 0 vio vio clock_load4 sky130_fd_sc_hd__clkinv_8

xline launch line code0 code1 code2 code3 code4 code5 code6 vdd_line 0 delay_line
xbuffers clk_pad clk launch p line cp cal mon_n ref_n 0 0 vdd_buffers 0 clock_buffers

* seven sense inverter gates with their wire on p
cload_p p 0 1.1p

* local clock inverters of the seven lane flip-flops; the cp wire is in the clock buffers
cflop0 cp 0 5f
cflop1 cp 0 5f
cflop2 cp 0 5f
cflop3 cp 0 5f
cflop4 cp 0 5f
cflop5 cp 0 5f
cflop6 cp 0 5f

* gates of eight 6 um hvt header fingers each
cheader_monitor mon_n 0 100f
cheader_reference ref_n 0 100f
