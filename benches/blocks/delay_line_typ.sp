* delay line and clock buffers: delay at three codes, p edge and power over one sample
.include corner.spice
.include netlist.spice

vlaunch launch_source 0 pulse(0 {vdd} 1n 100p 100p 100n 1u)
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

.options reltol=1e-4 method=gear
.save v(launch) v(cp) v(p) v(vio) v(vdd) i(vpin_line) i(vpin_buffers)
+ @m.xbuffers.xcp_in_p.msky130_fd_pr__pfet_01v8[id] @m.xbuffers.xcp_mid_p.msky130_fd_pr__pfet_01v8[id]
+ @m.xbuffers.xcp_out_p.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
option noinit

op
let half = v(vio) / 2
let high = 0.9 * v(vio)
let low = 0.1 * v(vio)
set supply = "$&v(vio)"
set half = "$&half"
set high = "$&high"
set low = "$&low"
echo "supply_v = $supply"
destroy all

* delay at the end codes and the middle
foreach code 0 64 127
  let code = $code
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit5 = floor(code / 32) - 2 * floor(code / 64)
  let bit6 = floor(code / 64)
  let level = bit0 * $supply
  alter vcode0 dc = $&level
  let level = bit1 * $supply
  alter vcode1 dc = $&level
  let level = bit2 * $supply
  alter vcode2 dc = $&level
  let level = bit3 * $supply
  alter vcode3 dc = $&level
  let level = bit4 * $supply
  alter vcode4 dc = $&level
  let level = bit5 * $supply
  alter vcode5 dc = $&level
  let level = bit6 * $supply
  alter vcode6 dc = $&level
  destroy all
  tran 10p 16n 0 20p

  let launched = -1
  let clocked = -1
  let p_start = -1
  let p_end = -1
  let p_half = -1
  meas tran launched when v(launch)=$half rise=1
  meas tran clocked when v(cp)=$half rise=1
  meas tran p_start when v(p)=$high fall=1
  meas tran p_end when v(p)=$low fall=1
  meas tran p_half when v(p)=$half fall=1
  let delay = (clocked - launched) * 1e9
  echo "delay_ns_code$code = $&delay"
end
let p_delay = (p_half - launched) * 1e9
let p_fall = (p_end - p_start) * 1e12
echo "p_delay_ns = $&p_delay"
echo "p_fall_ps = $&p_fall"
let target = p_delay + 5.3
echo "t64_target_ns = $&target"

* power over one sample at code 64, with the clock running
let level = 0
alter vcode0 dc = $&level
alter vcode1 dc = $&level
alter vcode2 dc = $&level
alter vcode3 dc = $&level
alter vcode4 dc = $&level
alter vcode5 dc = $&level
alter vcode6 dc = $supply
destroy all
tran 50p 1001n 0 200p
let line_power = i(vpin_line) * v(vdd)
let buffers_power = i(vpin_buffers) * v(vdd)
meas tran line_energy integ line_power from=0.5n to=1000.5n
meas tran buffers_energy integ buffers_power from=0.5n to=1000.5n
let line_uw = line_energy * 1e12
let buffers_uw = buffers_energy * 1e12
let total_uw = line_uw + buffers_uw
echo "power_line_uw = $&line_uw"
echo "power_buffers_uw = $&buffers_uw"
echo "power_total_uw = $&total_uw"

* the CP driver draws its supply current through its three pull-ups
let cp_power = abs(@m.xbuffers.xcp_in_p.msky130_fd_pr__pfet_01v8[id] + @m.xbuffers.xcp_mid_p.msky130_fd_pr__pfet_01v8[id]
+ + @m.xbuffers.xcp_out_p.msky130_fd_pr__pfet_01v8[id]) * v(vdd)
meas tran cp_energy integ cp_power from=0.5n to=1000.5n
let cp_uw = cp_energy * 1e12
let clocking_uw = line_uw + cp_uw
echo "power_cp_driver_uw = $&cp_uw"
echo "power_line_cp_flop_clocks_uw = $&clocking_uw"
set buffers_uw = "$&buffers_uw"

* the same sample with launch held low leaves the clock receiver and leakage
alter @vlaunch[pulse] = [ 0 0 1n 100p 100p 100n 1u ]
destroy all
tran 50p 1001n 0 200p
let buffers_power = i(vpin_buffers) * v(vdd)
let line_power = i(vpin_line) * v(vdd)
meas tran idle_buffers integ buffers_power from=0.5n to=1000.5n
meas tran idle_line integ line_power from=0.5n to=1000.5n
let clock_uw = idle_buffers * 1e12
let idle_line_uw = idle_line * 1e12
let launch_uw = $buffers_uw - clock_uw
echo "power_clock_receiver_uw = $&clock_uw"
echo "power_launch_drivers_uw = $&launch_uw"
echo "power_line_idle_uw = $&idle_line_uw"
.endc
.end
