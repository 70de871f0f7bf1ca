BLOCK_RUN ?= build/blocks
BLOCK_CORNER ?= tt

.PHONY: sense-array-typ vref-decap-typ

# lane delays against the rail and the header drops
sense-array-typ:
	@mkdir -p $(BLOCK_RUN)/sense_array
	@$(PYTHON) scripts/corner_header.py $(BLOCK_CORNER) -o $(BLOCK_RUN)/sense_array/corner.spice
	@sed '/^\.include .*\.spice$$/d' cells/sense_inverter.spice cells/header_pair.spice cells/sense_array.spice \
		> $(BLOCK_RUN)/sense_array/sense_array_netlist.spice
	@echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
		>> $(BLOCK_RUN)/sense_array/sense_array_netlist.spice
	@cd $(BLOCK_RUN)/sense_array && ngspice -b $(CURDIR)/benches/blocks/sense_lanes.sp > run.log 2>&1 \
		|| { tail -n 30 run.log; exit 1; }
	@grep -E '^(supply_v|delay|header_drop) ' $(BLOCK_RUN)/sense_array/run.log

vref-decap-typ:
	@mkdir -p $(BLOCK_RUN)/vref_decap
	@$(PYTHON) scripts/corner_header.py $(BLOCK_CORNER) -o $(BLOCK_RUN)/vref_decap/corner.spice
	@cp cells/vref_decap.spice $(BLOCK_RUN)/vref_decap/netlist.spice
	@cd $(BLOCK_RUN)/vref_decap && ngspice -b $(CURDIR)/benches/blocks/vref_decap.sp > run.log 2>&1 \
		|| { tail -n 30 run.log; exit 1; }
	@grep -E '^(capacitance_pf|leakage_na) = ' $(BLOCK_RUN)/vref_decap/run.log
