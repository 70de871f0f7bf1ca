skimrail delay line and leg regulator: delay one sample after a change of code
* Codes by sample: 0 0 0 64 64 64 127 127 127 64 0. Each change comes on the capture edge, 200 ns after
* its sample's launch, as the sequencer makes it, so the line has 800 ns before the next launch.

vsupply vdd_pad 0 dc {vdd}
rsupply vdd_pad vdd 0.5
vboundary vio 0 dc {vdd}
vreference vref_source 0 dc {vref}
rreference vref_source vref 1k
cpad_vref vref 0 1p

* sequencer outputs through kit buffers on their own supply
vlaunch launch_source 0 pulse(0 {vdd} 3n 100p 100p 100n 1u)
vlow low_source 0 pwl(0 0 5203n 0 5203.1n {vdd} 8203n {vdd} 8203.1n 0)
vhigh high_source 0 pwl(0 0 2203n 0 2203.1n {vdd} 9203n {vdd} 9203.1n 0)
xbuffer_launch launch_source 0 0 vio vio launch sky130_fd_sc_hd__buf_2
xbuffer_code0 low_source 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuffer_code1 low_source 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuffer_code2 low_source 0 0 vio vio code2 sky130_fd_sc_hd__buf_2
xbuffer_code3 low_source 0 0 vio vio code3 sky130_fd_sc_hd__buf_2
xbuffer_code4 low_source 0 0 vio vio code4 sky130_fd_sc_hd__buf_2
xbuffer_code5 low_source 0 0 vio vio code5 sky130_fd_sc_hd__buf_2
xbuffer_code6 high_source 0 0 vio vio code6 sky130_fd_sc_hd__buf_2

xregulator vdd 0 vref legs legs leg_regulator
xline launch line code0 code1 code2 code3 code4 code5 code6 legs vdd 0 delay_line
xbuffers 0 clk launch p line cp 0 mon_n ref_n 0 0 vdd 0 clock_buffers

* seven sense gates on p and seven flip-flop clocks on cp
cload_p p 0 1.1p
cload_cp cp 0 35f

.csparam half={vdd/2}
* a tight truncation error, as in the lane benches: with the default the slow ramps moved cp by 11 ps (0.3
* LSB) at ss_cold in the one sample whose time steps followed a change of code
.options method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save v(launch) v(cp) v(legs)
tran 1n 11u 0 5n
meas tran legs_idle find v(legs) at=1.002e-6
meas tran legs_low min v(legs) from=1.003e-6 to=1.1e-6
let legs_dip_mv = (legs_idle - legs_low) * 1e3
echo "legs_dip_mv = $&legs_dip_mv"
compose codes values 0 0 0 64 64 64 127 127 127 64 0
foreach sample 0 1 2 3 4 5 6 7 8 9 10
  let start = $sample * 1e-6
  let delay = -1
  * trig and targ in one measure, because a time measured alone is kept to about 7 digits, 10 ps at 10 us
  meas tran delay trig v(launch) val=$&half rise=1 td=$&start targ v(cp) val=$&half rise=1 td=$&start
  let delay = delay * 1e9
  let code = codes[$sample]
  echo "sample $sample code $&code delay_ns $&delay"
end
.endc
.end
