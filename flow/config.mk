export DESIGN_NAME = skimrail_logic
export DESIGN_NICKNAME = skimrail_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(SKIMRAIL_ROOT)/rtl/skimrail_logic.sv $(SKIMRAIL_ROOT)/rtl/skimrail_seq.sv \
	$(SKIMRAIL_ROOT)/rtl/skimrail_count.sv $(SKIMRAIL_ROOT)/rtl/skimrail_droop.sv \
	$(SKIMRAIL_ROOT)/rtl/skimrail_minimum.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SKIMRAIL_ROOT)/flow/constraint.sdc
export ABC_AREA = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# slow and fast kit libraries beyond the clean supply's 1.71 V to 1.89 V and 0 C to 100 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the tree is built first, then the SDC is read again with propagated clocks and timing repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SKIMRAIL_ROOT)/flow/post_cts.tcl
export SKIMRAIL_SDC = $(SKIMRAIL_ROOT)/flow/constraint.sdc
