COSIM := build/rtl/skimrail_seq_cosim.so
SEQUENCER_SOURCES := rtl/skimrail_seq_cosim.sv rtl/skimrail_seq.sv
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: build-cosim logic-bench cosim-smoke

build-cosim: $(COSIM)

# vlnggen names its output after the first argument ending in .v, so the
# sources are linked under that suffix and read as SystemVerilog with -sv
$(COSIM): $(SEQUENCER_SOURCES)
	rm -rf build/rtl && mkdir -p build/rtl
	ln -s ../../rtl/skimrail_seq_cosim.sv build/rtl/skimrail_seq_cosim.v
	ln -s ../../rtl/skimrail_seq.sv build/rtl/skimrail_seq.v
	cd build/rtl && HOME=$${HOME:-/tmp} ngspice -- $(VLNGGEN) -sv --top-module skimrail_seq_cosim \
		skimrail_seq_cosim.v skimrail_seq.v > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	@test -f $(COSIM) || { tail -n 30 build/rtl/vlnggen.log; echo "vlnggen made no $(COSIM)"; exit 1; }
	@echo "built $(COSIM)"

logic-bench:
	bash -e -o pipefail scripts/logic_bench.sh

cosim-smoke: $(COSIM)
	@mkdir -p build/logic/smoke
	ngspice -b benches/blocks/cosim_smoke.sp > build/logic/smoke/smoke.log 2>&1 \
		|| { tail -n 30 build/logic/smoke/smoke.log; exit 1; }
	@grep -E '^(cal_done_ns|cal_done_cycles|final_code|final_dout|cal_fail|valid_pulses) = ' build/logic/smoke/smoke.log
	@awk '$$2 == "=" && $$1 == "final_code" && $$3 != 90 { bad = 1 } $$2 == "=" && $$1 == "cal_fail" && $$3 != 0 { bad = 1 } \
		END { if (bad) { print "cosim-smoke: expected code 90 without cal_fail"; exit 1 } }' build/logic/smoke/smoke.log
