* sense array lane delays against the rail, and the lane thresholds after lane 3 is aligned on the reference
.include corner.spice
.include sense_array_netlist.spice

* clean supply
vsupply vdd 0 dc {vdd}

* rail behind its package and decoupling
vrail rail_source 0 dc 1.74
rpackage rail_source rail_wire 0.1
lpackage rail_wire vmon 1n
rdecoupling vmon rail_cap 0.5
cdecoupling rail_cap 0 2n

* reference through its source, with the on-chip decoupling as a plain capacitor
vreference vref_source 0 dc {vref}
rreference vref_source vref 10
cdecoupling_vref vref 0 30p

* P driver stand-in: kit inverters on vdd, launch rising makes p fall
vlaunch launch 0 pulse(0 {vdd} 1n 100p 100p 100n 1u)
xlaunch0 launch 0 0 vdd vdd launch_b sky130_fd_sc_hd__inv_2
xlaunch1 launch_b 0 0 vdd vdd launch_d sky130_fd_sc_hd__inv_4
xdriver launch_d 0 0 vdd vdd p_driver sky130_fd_sc_hd__inv_16
vprobe_p p_driver p 0

* header gate drivers: cal high moves lane 3 onto vref
vcal cal 0 dc 0
xgate_monitor cal 0 0 vdd vdd mon_n sky130_fd_sc_hd__buf_2
xgate_reference cal 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2

xarray vmon vref 0 p ds0 ds1 ds2 ds3 ds4 ds5 ds6 mon_n ref_n sense_array

* flip-flop input stand-in, bench load only
cflop0 ds0 0 12f
cflop1 ds1 0 12f
cflop2 ds2 0 12f
cflop3 ds3 0 12f
cflop4 ds4 0 12f
cflop5 ds5 0 12f
cflop6 ds6 0 12f

* ac probes for the lane capacitance, off in the transients
iprobe0 0 ds0 dc 0 ac 0
iprobe1 0 ds1 dc 0 ac 0
iprobe2 0 ds2 dc 0 ac 0
iprobe3 0 ds3 dc 0 ac 0
iprobe4 0 ds4 dc 0 ac 0
iprobe5 0 ds5 dc 0 ac 0
iprobe6 0 ds6 dc 0 ac 0

.options reltol=1e-4 method=gear

.control
set num_threads=1
option noinit
echo "bench sense_lanes"

* supply level, for the flip-flop threshold and the cal input
op
let half = v(vdd) / 2
set supply = "$&v(vdd)"
set half = "$&half"
echo "supply_v = $supply"

* delay curves, rail swept 1.56 V to 1.94 V
foreach rail 1.56 1.57 1.58 1.59 1.60 1.61 1.62 1.63 1.64 1.65 1.66 1.67 1.68 1.69 1.70 1.71 1.72 1.73 1.74 1.75 1.76 1.77 1.78 1.79 1.80 1.81 1.82 1.83 1.84 1.85 1.86 1.87 1.88 1.89 1.90 1.91 1.92 1.93 1.94
  alter vrail dc = $rail
  tran 10p 40n 0 20p
  meas tran tp when v(p)=$half fall=1
  meas tran t0 when v(ds0)=$half rise=1
  meas tran t1 when v(ds1)=$half rise=1
  meas tran t2 when v(ds2)=$half rise=1
  meas tran t3 when v(ds3)=$half rise=1
  meas tran t4 when v(ds4)=$half rise=1
  meas tran t5 when v(ds5)=$half rise=1
  meas tran t6 when v(ds6)=$half rise=1
  meas tran vs0 find v(xarray.vs0) when v(ds0)=$half rise=1
  meas tran vs3 find v(xarray.vs3) when v(ds3)=$half rise=1
  meas tran vs6 find v(xarray.vs6) when v(ds6)=$half rise=1
  meas tran die find v(vmon) at=1n
  let d0 = (t0 - tp) * 1e9
  let d1 = (t1 - tp) * 1e9
  let d2 = (t2 - tp) * 1e9
  let d3 = (t3 - tp) * 1e9
  let d4 = (t4 - tp) * 1e9
  let d5 = (t5 - tp) * 1e9
  let d6 = (t6 - tp) * 1e9
  echo "delay $rail $&d0 $&d1 $&d2 $&d3 $&d4 $&d5 $&d6"
  let h0 = (die - vs0) * 1e3
  let h3 = (die - vs3) * 1e3
  let h6 = (die - vs6) * 1e3
  echo "header_drop $rail $&h0 $&h3 $&h6"
  destroy all
end

.endc
.end
