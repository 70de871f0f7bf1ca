skimrail reference load: vref pin current between samples, rail 1.60 V to 1.90 V, cal low and high
.include $ROOT/cells/skimrail.spice
.include $ROOT/benches/environment.sp

vrail rail_source 0 dc 1.6
vclock clock_source 0 pulse(0 {vdd} 2n 1n 1n 49n 100n)

* sequencer outputs as they stand between samples, launch low so that p is high and every ds low
vlaunch launch_src 0 dc 0
vcal cal_src 0 dc 0
vcode0 code0_src 0 dc 0
vcode1 code1_src 0 dc 0
vcode2 code2_src 0 dc 0
vcode3 code3_src 0 dc 0
vcode4 code4_src 0 dc 0
vcode5 code5_src 0 dc 0
vcode6 code6_src 0 dc {vdd}

* the corner's clean supply, read by the control section to drive cal high
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
save i(vpin_vref) v(vmon) v(vref) v(cal)
foreach cal 0 1
  foreach rail 1.60 1.65 1.70 1.75 1.80 1.85 1.90
    alter vrail dc = $rail
    let level = $cal * supply
    alter vcal dc = level
    tran 2n 100n
    wrdata reference_load.txt i(vpin_vref) v(vmon) v(vref) v(cal)
    destroy all
  end
end
.endc
.end
