* skimrail core: sense array, lane flip-flops, delay line, clock buffers and reference decoupling
.subckt skimrail vdd vss vmon vref clk_pad clk launch cal
+ code0 code1 code2 code3 code4 code5 code6 q0 q1 q2 q3 q4 q5 q6

* launch path
xbuffers clk_pad clk launch p line cp cal mon_n ref_n vmon vref vdd vss clock_buffers
xline launch line code0 code1 code2 code3 code4 code5 code6 vdd vss delay_line

* lanes
xarray vmon vref vss p ds0 ds1 ds2 ds3 ds4 ds5 ds6 mon_n ref_n sense_array
xlane0 ds0 cp q0 vdd vss lane_dff
xlane1 ds1 cp q1 vdd vss lane_dff
xlane2 ds2 cp q2 vdd vss lane_dff
xlane3 ds3 cp q3 vdd vss lane_dff
xlane4 ds4 cp q4 vdd vss lane_dff
xlane5 ds5 cp q5 vdd vss lane_dff
xlane6 ds6 cp q6 vdd vss lane_dff

* reference
xdecap vref vss vref_decap
.ends skimrail
