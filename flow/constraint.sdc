current_design skimrail_logic

# 10 MHz from the clock receiver
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# boundary cells
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# lane flip-flops
# q settles within about 20 ns of the edge that raises launch (launch out by 5 ns, the P driver,
# T(127) of 12.8 ns at ss_cold and the CP driver) and is taken two edges later, about 195 ns after
# cp. Timing it at the next edge instead is the tighter check. It never moves before T(0) after
# launch, 2.3 ns at ff_hot.
set_input_delay -clock clk -max 20 [get_ports {q[*]}]
set_input_delay -clock clk -min 2 [get_ports {q[*]}]

# launch starts p and cp together, and the q budget above counts on it leaving within 5 ns
set_output_delay -clock clk -max 95 [get_ports launch]
set_output_delay -clock clk -min 0 [get_ports launch]

# code and cal move on the capture edge, eight cycles ahead of the next launch, so holding them to
# half a cycle leaves the delay line and the header drivers the rest to settle
set_output_delay -clock clk -max 50 [get_ports {code[*] cal}]
set_output_delay -clock clk -min 0 [get_ports {code[*] cal}]

# system side, registers on the same clock, half a cycle each way
set system_inputs [get_ports {rst_n recal override_en override_code[*] track_en track_interval[*] droop_level[*] minimum_read}]
set_input_delay -clock clk -max 50 $system_inputs
set_input_delay -clock clk -min 0 $system_inputs
set system_outputs [get_ports {dout[*] valid cal_done cal_fail count[*] droop minimum[*]}]
set_output_delay -clock clk -max 50 $system_outputs
set_output_delay -clock clk -min 0 $system_outputs
