COSIM := build/rtl/skimrail_logic_cosim.so
LOGIC_SOURCES := rtl/skimrail_logic_cosim.sv rtl/skimrail_logic.sv rtl/skimrail_seq.sv \
	rtl/skimrail_count.sv rtl/skimrail_droop.sv rtl/skimrail_minimum.sv
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: build-cosim logic-bench cosim-smoke

build-cosim: $(COSIM)

# vlnggen names its output after the first argument ending in .v, so the
# sources are linked under that suffix and read as SystemVerilog with -sv
$(COSIM): $(LOGIC_SOURCES)
	rm -rf build/rtl && mkdir -p build/rtl
	for source in $(LOGIC_SOURCES); do ln -s ../../$$source build/rtl/$$(basename $$source .sv).v; done
	cd build/rtl && HOME=$${HOME:-/tmp} ngspice -- $(VLNGGEN) -sv --top-module skimrail_logic_cosim \
		$(patsubst rtl/%.sv,%.v,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	@test -f $(COSIM) || { tail -n 30 build/rtl/vlnggen.log; echo "vlnggen made no $(COSIM)"; exit 1; }
	@echo "built $(COSIM)"

logic-bench:
	bash -e -o pipefail scripts/logic_bench.sh

cosim-smoke: $(COSIM)
	@mkdir -p build/logic/smoke
	ngspice -b benches/blocks/cosim_smoke.sp > build/logic/smoke/smoke.log 2>&1 \
		|| { tail -n 30 build/logic/smoke/smoke.log; exit 1; }
	@grep -E '^(cal_done_ns|cal_done_cycles|final_code|final_dout|cal_fail|valid_pulses|final_count|final_minimum|droop) = ' \
		build/logic/smoke/smoke.log
	@awk 'BEGIN { want["final_code"] = 90; want["cal_fail"] = 0; want["final_count"] = 3; want["final_minimum"] = 3; want["droop"] = 1 } \
		$$2 == "=" && ($$1 in want) { seen[$$1] = 1; if ($$3 != want[$$1]) bad = 1 } \
		END { for (name in want) if (!(name in seen)) bad = 1; \
			if (bad) { print "cosim-smoke: expected code 90 without cal_fail, count and minimum 3 (lanes 0 to 2), droop under level 4"; exit 1 } }' \
		build/logic/smoke/smoke.log
