DELAY_LINE_RUN ?= build/delay_line
DELAY_LINE_TYP_RUN ?= $(DELAY_LINE_RUN)/typ
BLOCK_CORNER ?= tt
DELAY_LINE_CELLS := $(CURDIR)/cells/delay_line.spice $(CURDIR)/cells/clock_buffers.spice \
	$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
	$(CURDIR)/benches/blocks/delay_line_circuit.sp

.PHONY: delay-line-typ delay-line-codes

delay-line-typ:
	@mkdir -p $(DELAY_LINE_TYP_RUN)
	@$(PYTHON) scripts/corner_header.py $(BLOCK_CORNER) -o $(DELAY_LINE_TYP_RUN)/corner.spice
	@printf '.include %s\n' $(DELAY_LINE_CELLS) > $(DELAY_LINE_TYP_RUN)/netlist.spice
	@cd $(DELAY_LINE_TYP_RUN) && ngspice -b $(CURDIR)/benches/blocks/delay_line_typ.sp > typ.log 2>&1 \
		|| { tail -n 30 typ.log; exit 1; }
	@echo "delay-line-typ, corner $(BLOCK_CORNER)"
	@grep -E '^[a-z0-9_]+ = ' $(DELAY_LINE_TYP_RUN)/typ.log

# one ngspice process a corner, run one after the other
delay-line-codes:
	@for corner in tt ss_cold ff_hot; do \
		$(PYTHON) benches/blocks/delay_line_codes.py $$corner --folder $(DELAY_LINE_RUN) || exit 1; \
	done
