LANE_DFF_RUN ?= build/lane_dff/typ
BLOCK_CORNER ?= tt

.PHONY: lane-dff-typ lane-dff-offset

lane-dff-typ:
	@mkdir -p $(LANE_DFF_RUN)
	@python3 scripts/corner_header.py $(BLOCK_CORNER) -o $(LANE_DFF_RUN)/corner.spice
	@for cell in lane_dff sense_inverter header_pair; do echo ".include $(CURDIR)/cells/$$cell.spice"; done > $(LANE_DFF_RUN)/cells.spice
	@echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" >> $(LANE_DFF_RUN)/cells.spice
	@cd $(LANE_DFF_RUN) && ngspice -b $(CURDIR)/benches/blocks/lane_dff.sp > run.log 2>&1 \
		|| { tail -n 30 run.log; echo "lane-dff-typ: ngspice failed"; exit 1; }
	@grep -E '^[a-z_]+ = [-+0-9.eE]+$$' $(LANE_DFF_RUN)/run.log
	@grep -q '^data_seven_uw = ' $(LANE_DFF_RUN)/run.log || { echo "lane-dff-typ: figures missing"; exit 1; }

lane-dff-offset:
	python3 scripts/lane_dff_offset.py
