CROSSING_RUN := build/crossings
CROSSING_CELLS := cells/sense_inverter.spice cells/header_pair.spice cells/sense_array.spice \
	cells/lane_dff.spice cells/delay_line.spice cells/clock_buffers.spice cells/vref_decap.spice

.PHONY: crossings

# the crossings bench outside signoff, on the schematic cells
crossings:
	@mkdir -p $(CROSSING_RUN)
	@sed '/^\.include .*\.spice$$/d' $(CROSSING_CELLS) > $(CROSSING_RUN)/cells.spice
	SIGNOFF_NETLIST=$(CURDIR)/$(CROSSING_RUN)/cells.spice SIGNOFF_DIR=$(CURDIR)/$(CROSSING_RUN) \
		$(PYTHON) benches/crossings.py
