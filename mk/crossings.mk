CROSSING_RUN := build/crossings
CROSSING_CELLS := cells/sense_inverter.spice cells/header_pair.spice cells/sense_array.spice \
	cells/lane_dff.spice cells/delay_line.spice cells/clock_buffers.spice cells/vref_decap.spice

.PHONY: crossings

# thresholds bench at the supply crossings that the locked corners leave out:
# slow and cold at the high supply, fast and hot at the low one
crossings:
	@mkdir -p $(CROSSING_RUN)
	@sed '/^\.include .*\.spice$$/d' $(CROSSING_CELLS) > $(CROSSING_RUN)/cells.spice
	@status=0; \
	for case in ss_cold:1.89 ff_hot:1.71; do \
		corner=$${case%%:*}; vdd=$${case##*:}; folder=$(CROSSING_RUN)/$${corner}_$$vdd; \
		mkdir -p $$folder; \
		$(PYTHON) scripts/corner_header.py $$corner --vdd $$vdd -o $$folder/header.spice; \
		echo "=== thresholds at $$corner with vdd $$vdd V"; \
		SIGNOFF_HEADER=$(CURDIR)/$$folder/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(CROSSING_RUN)/cells.spice \
		SIGNOFF_DIR=$(CURDIR)/$$folder SIGNOFF_VDD=$$vdd SIGNOFF_VREF=1.74 \
		$(PYTHON) benches/lanes.py thresholds | tee $$folder/figures.txt || status=1; \
	done; \
	exit $$status
