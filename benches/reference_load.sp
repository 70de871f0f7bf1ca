skimrail reference load: pin currents with the rail, the reference and the clean supply each present or missing
.include $ROOT/cells/skimrail.spice
.include $ROOT/benches/environment.sp

vrail rail_source 0 dc 1.6

* sequencer outputs and clock as they stand between samples: launch low, so p is high and every ds low
vclock clock_source 0 dc 0
vlaunch launch_src 0 dc 0
vcal cal_src 0 dc 0
vcode0 code0_src 0 dc 0
vcode1 code1_src 0 dc 0
vcode2 code2_src 0 dc 0
vcode3 code3_src 0 dc 0
vcode4 code4_src 0 dc 0
vcode5 code5_src 0 dc 0
vcode6 code6_src 0 dc 0

.csparam supply={vdd}
.csparam reference={vref}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
save i(vpin_vref) i(vpin_vmon) i(vpin_vdd) v(vdd_pad) v(rail_source) v(vref_source) v(cal) v(vio)

* clean supply at the corner's level, at both ends of its range, and off; the boundary cells that drive cal
* keep their own supply when vdd is off, so both cal states are run there too
compose supplies values 0 1.71 1.89
if abs(supply - 1.71) > 1m & abs(supply - 1.89) > 1m
  compose supplies values 0 1.71 1.89 $&supply
end
compose rails values 0 1.2 1.6 1.65 1.7 1.75 1.8 1.85 1.9
compose references values $&reference 0

let supply_index = 0
while supply_index < length(supplies)
  let clean = supplies[supply_index]
  let boundary = clean
  if clean < 0.5
    let boundary = supply
  end
  alter vsupply dc = clean
  alter vboundary dc = boundary
  let reference_index = 0
  while reference_index < length(references)
    alter vreference dc = references[reference_index]
    let rail_index = 0
    while rail_index < length(rails)
      alter vrail dc = rails[rail_index]
      foreach cal 0 1
        let level = $cal * boundary
        alter vcal dc = level
        op
        wrdata reference_load.txt i(vpin_vref) i(vpin_vmon) i(vpin_vdd) v(vdd_pad) v(rail_source) v(vref_source) v(cal) v(vio)
        destroy all
      end
      let rail_index = rail_index + 1
    end
    let reference_index = reference_index + 1
  end
  let supply_index = supply_index + 1
end
.endc
.end
