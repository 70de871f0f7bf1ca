* reference decoupling: capacitance at 1 MHz and leakage at the reference
.include corner.spice
.include netlist.spice

vreference vref 0 dc {vref} ac 1
xdecap vref 0 vref_decap

.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance_pf = -imag(i(vreference)) / (2 * pi * 1e6) * 1e12
echo "capacitance_pf = $&capacitance_pf"
op
let leakage_na = -i(vreference) * 1e9
echo "leakage_na = $&leakage_na"
.endc
.end
