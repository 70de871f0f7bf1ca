CROSSING_RUN := build/crossings
CROSSING_CELLS := cells/sense_inverter.spice cells/header_pair.spice cells/sense_array.spice \
	cells/lane_dff.spice cells/delay_line.spice cells/clock_buffers.spice cells/vref_decap.spice

.PHONY: crossings crossing-thresholds

# the crossings bench outside signoff, on the schematic cells
crossings:
	@mkdir -p $(CROSSING_RUN)
	@sed '/^\.include .*\.spice$$/d' $(CROSSING_CELLS) > $(CROSSING_RUN)/cells.spice
	SIGNOFF_NETLIST=$(CURDIR)/$(CROSSING_RUN)/cells.spice SIGNOFF_DIR=$(CURDIR)/$(CROSSING_RUN) \
		$(PYTHON) benches/crossings.py

CROSSING_NAMES := slow_cold_high slow_hot_high fast_hot_low fast_cold_low slow_low_rc fast_high_rc
CROSSING_BLOCKS := delay-line-typ lane-dff-typ sense-array-typ vref-decap-typ
CROSSING_JOBS ?= 4

.PHONY: crossing-blocks crossing-system $(addprefix crossing-blocks-,$(CROSSING_NAMES))

# every block bench at every crossing, one ngspice process a crossing (make -j4 runs four at once)
crossing-blocks: $(addprefix crossing-blocks-,$(CROSSING_NAMES))

$(addprefix crossing-blocks-,$(CROSSING_NAMES)): crossing-blocks-%:
	@mkdir -p $(CROSSING_RUN)/$*
	@for target in $(CROSSING_BLOCKS); do \
		$(MAKE) --no-print-directory $$target BLOCK_CORNER=$* BLOCK_RUN=$(CROSSING_RUN)/$* \
			DELAY_LINE_TYP_RUN=$(CROSSING_RUN)/$*/delay_line LANE_DFF_RUN=$(CROSSING_RUN)/$*/lane_dff \
			> $(CROSSING_RUN)/$*/$$target.txt 2>&1 || { cat $(CROSSING_RUN)/$*/$$target.txt; exit 1; }; \
	done
	@for target in $(CROSSING_BLOCKS); do sed "s/^/$* $$target: /" $(CROSSING_RUN)/$*/$$target.txt; done

# the system bench at every crossing, on the extracted sense array
crossing-system: build-cosim layout
	signoff extract signoff/sense_array.toml
	$(PYTHON) scripts/system_run.py $(CROSSING_NAMES) --jobs $(CROSSING_JOBS) --work $(CROSSING_RUN)/system \
		--array build/extracted/sense_array.spice

# the thresholds bench at the four crossings that the crossings bench leaves out, on the extracted sense array
CROSSING_THRESHOLDS := slow_hot_high fast_cold_low slow_low_rc fast_high_rc

crossing-thresholds: layout
	signoff extract signoff/sense_array.toml
	$(PYTHON) benches/crossings.py --crossings $(CROSSING_THRESHOLDS) --jobs 2 --work $(CROSSING_RUN)/thresholds \
		--array build/extracted/sense_array.spice
