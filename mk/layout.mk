LAYOUT_RUN := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

build: layout

layout: $(LAYOUT_RUN)/sense_array.gds

# magic goes on after a script error, so the log is searched as well as the output checked
$(LAYOUT_RUN)/sense_array.gds: layout/sense_array.tcl cells/sense_array_lanes.tsv
	@mkdir -p $(LAYOUT_RUN)
	@rm -f $@
	cd $(LAYOUT_RUN) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/sense_array.tcl \
		< /dev/null > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	@! grep -n "^Error\|Error parsing" $(LAYOUT_RUN)/magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { tail -n 30 $(LAYOUT_RUN)/magic.log; echo "magic wrote no $@"; exit 1; }

layout-png: $(LAYOUT_RUN)/sense_array.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< doc/sense_array.png
