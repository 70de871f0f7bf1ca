skimrail leg regulator: start-up from a discharged and a precharged node as the clean supply rises
* Two copies of the regulator and its line share the supply ramp. The precharged copy starts with its
* node at the supply's final level, above the level that it must reach.

vsupply vdd_pad 0 pwl(0 0 1u {vdd})
rsupply_discharged vdd_pad vdd_discharged 0.5
rsupply_precharged vdd_pad vdd_precharged 0.5
vreference vref_source 0 dc {vref}
rreference vref_source vref 1k
cpad_vref vref 0 1p

xregulator_discharged vdd_discharged 0 vref legs_discharged legs_discharged leg_regulator
xline_discharged 0 line_discharged 0 0 0 0 0 0 0 legs_discharged vdd_discharged 0 delay_line
xregulator_precharged vdd_precharged 0 vref legs_precharged legs_precharged leg_regulator
xline_precharged 0 line_precharged 0 0 0 0 0 0 0 legs_precharged vdd_precharged 0 delay_line

.ic v(legs_precharged)={vdd}
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_pad) v(legs_discharged) v(legs_precharged)
tran 2n 4u 0 5n uic
wrdata regulator_startup.txt v(vdd_pad) v(legs_discharged) v(legs_precharged)
.endc
.end
