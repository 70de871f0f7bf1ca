skimrail leg regulator: loop gain with the delay line as its load
* The loop is opened at the regulator's sense input, which is a gate, so the injection source sees no
* load current and the ratio of the voltages either side of it is the loop gain.

vsupply vdd_pad 0 dc {vdd}
rsupply vdd_pad vdd 0.5
vreference vref_source 0 dc {vref}
rreference vref_source vref 1k
cpad_vref vref 0 1p

xregulator vdd 0 vref legs sense leg_regulator
vinject sense legs dc 0 ac 1

* the line between samples, every leg on
xline 0 line 0 0 0 0 0 0 0 legs vdd 0 delay_line

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1k 1g
wrdata regulator_loop.txt v(legs) v(sense)
.endc
.end
