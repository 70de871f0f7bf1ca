* lane flip-flop decision time against a sense lane ramp, found by bisection on the cp delay
.include corner.spice
.include cells.spice

* supplies
vsupply vdd_pad 0 dc {vdd}
rsupply vdd_pad vdd 0.5
vprobe_dut vdd vdd_dut 0
vboundary vdd_io 0 dc 1.8

* lane supply through its header pair, monitor side on
vlane lane_source 0 dc 1.74
xheader lane_source lane_source vs 0 lane_source header_pair

* P driver stand-in
vlaunch launch 0 pulse(0 {vdd} 1n 100p 100p 100n 1u)
xlaunch0 launch 0 0 vdd vdd launch_b sky130_fd_sc_hd__inv_2
xlaunch1 launch_b 0 0 vdd vdd launch_d sky130_fd_sc_hd__inv_4
xlaunch2 launch_d 0 0 vdd vdd p sky130_fd_sc_hd__inv_8

* sense lane with a 206 fF load
xsense vs p d 0 sense_inverter
xload d 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CP driver stand-in into seven flip-flop clocks and 20 fF of wire
* a short first pulse clears q before the launch
vclear clear 0 pulse(0 {vdd} 0.2n 100p 100p 300p 10u)
vclock clock clear pulse(0 {vdd} 6n 100p 100p 200n 1u)
xclock0 clock 0 0 vdd vdd clock_b sky130_fd_sc_hd__inv_2
xclock1 clock_b 0 0 vdd vdd cp sky130_fd_sc_hd__inv_4
cwire_cp cp 0 20f

* flip-flop under test and the six other lanes on cp
xdut d cp q vdd_dut 0 lane_dff
xother1 0 cp q1 vdd 0 lane_dff
xother2 0 cp q2 vdd 0 lane_dff
xother3 0 cp q3 vdd 0 lane_dff
xother4 0 cp q4 vdd 0 lane_dff
xother5 0 cp q5 vdd 0 lane_dff
xother6 0 cp q6 vdd 0 lane_dff

* q into a sequencer input cell on the boundary supply, with 10 fF of wire
cwire_q q 0 10f
xreader q 0 0 vdd_io vdd_io q_seq sky130_fd_sc_hd__buf_1

* transparent copy with d on a DC source, for the switching point
vsweep d_sweep 0 dc 0
xswitch d_sweep 0 q_switch vdd 0 lane_dff

.options reltol=1e-4 method=gear

.control
set num_threads=1
option noinit
save v(p) v(d) v(cp) v(q) v(q_seq) v(vdd) v(xswitch.din) i(vprobe_dut)

* switching point of the input inverter
dc vsweep 0 1.8 1m
meas dc level when v(xswitch.din)=0.9
set level = "$&level"
destroy all

* bisection on the cp delay, q reads 1 when cp is late
set early = 3n
set late = 9n
alter @vclock[pulse] = [ 0 1.8 $early 100p 100p 200n 1u ]
tran 10p 12n
let q_end = v(q)[length(v(q)) - 1]
if q_end > 0.9
  echo "lane_dff: q reads 1 with cp at the early bracket"
  quit 1
end
destroy all
alter @vclock[pulse] = [ 0 1.8 $late 100p 100p 200n 1u ]
tran 10p 12n
let q_end = v(q)[length(v(q)) - 1]
if q_end < 0.9
  echo "lane_dff: q reads 0 with cp at the late bracket"
  quit 1
end
destroy all

repeat 18
  let middle = ($early + $late) / 2
  set middle = "$&middle"
  alter @vclock[pulse] = [ 0 1.8 $middle 100p 100p 200n 1u ]
  let stop = $middle + 1.5n
  tran 10p $&stop
  let q_end = v(q)[length(v(q)) - 1]
  if q_end > 0.9
    set late = "$middle"
  else
    set early = "$middle"
  end
  destroy all
end

* decision point, on the late side
alter @vclock[pulse] = [ 0 1.8 $late 100p 100p 200n 1u ]
tran 10p 12n
meas tran t_launch when v(p)=0.9 fall=1
meas tran t_clock when v(cp)=0.9 rise=2
meas tran t_cross when v(d)=$level rise=1
meas tran d_level find v(d) when v(cp)=0.9 rise=2
let d_rate = deriv(v(d))
meas tran d_slope find d_rate when v(cp)=0.9 rise=2
let d_slope = d_slope * 1e-9
set d_slope = "$&d_slope"
let decision_ns = (t_clock - t_launch) * 1e9
let crossing_ns = (t_cross - t_launch) * 1e9
let setup_ps = (t_clock - t_cross) * 1e12
set decision_ns = "$&decision_ns"
set crossing_ns = "$&crossing_ns"
set setup_ps = "$&setup_ps"
set d_level = "$&d_level"
destroy all

* lane delay to the decision level and its slope against the lane supply
alter @vclock[pulse] = [ 0 1.8 12n 100p 100p 200n 1u ]
alter vlane = 1.73
tran 10p 8n
meas tran t_launch when v(p)=0.9 fall=1
meas tran t_low when v(d)=$d_level rise=1
let delay_low = t_low - t_launch
set delay_low = "$&delay_low"
destroy all
alter vlane = 1.75
tran 10p 8n
meas tran t_launch when v(p)=0.9 fall=1
meas tran t_high when v(d)=$d_level rise=1
let delay_high = t_high - t_launch
set delay_high = "$&delay_high"
destroy all
alter vlane = 1.74

if $?decision_only
  echo "decision_ns = $decision_ns"
  echo "d_at_decision_v = $d_level"
  echo "d_slope_v_per_ns = $d_slope"
  let lane_ps_per_mv = ($delay_low - $delay_high) / 20 * 1e12
  echo "lane_ps_per_mv = $&lane_ps_per_mv"
  quit 0
end

* clock to q with d well past the switching point
let settled = $late + 1n
alter @vclock[pulse] = [ 0 1.8 $&settled 100p 100p 200n 1u ]
tran 10p 12n
meas tran t_settled when v(cp)=0.9 rise=2
meas tran t_output when v(q)=0.9 rise=1
meas tran q_high find v(q_seq) at=11.9n
let clock_to_q_ps = (t_output - t_settled) * 1e12
set clock_to_q_ps = "$&clock_to_q_ps"
set q_high = "$&q_high"
destroy all

* supply charge of the flip-flop under test over the second of two samples, lane on and off
alter @vclock[pulse] = [ 0 1.8 12n 100p 100p 200n 1u ]
tran 1n 2u
meas tran supply find v(vdd) at=1.99u
meas tran charge_on integ i(vprobe_dut) from=1u to=2u
set charge_on = "$&charge_on"
destroy all
alter vlane = 0
tran 1n 2u
meas tran supply find v(vdd) at=1.99u
meas tran charge_off integ i(vprobe_dut) from=1u to=2u

* seven lanes at one sample a microsecond
let data_uw = 7 * ($charge_on - charge_off) * supply * 1e12
let clock_uw = 7 * charge_off * supply * 1e12
let lane_delay_ns = ($delay_low + $delay_high) / 2 * 1e9
let lane_ps_per_mv = ($delay_low - $delay_high) / 20 * 1e12
echo "threshold_v = $level"
echo "lane_delay_ns = $&lane_delay_ns"
echo "lane_ps_per_mv = $&lane_ps_per_mv"
echo "decision_ns = $decision_ns"
echo "crossing_ns = $crossing_ns"
echo "setup_ps = $setup_ps"
echo "d_at_decision_v = $d_level"
echo "d_slope_v_per_ns = $d_slope"
echo "clock_to_q_ps = $clock_to_q_ps"
echo "q_reader_v = $q_high"
echo "data_seven_uw = $&data_uw"
echo "clock_seven_uw = $&clock_uw"
.endc
.end
