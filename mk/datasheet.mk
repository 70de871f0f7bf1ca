MATPLOTLIB_VERSION := 3.11.2
MATPLOTLIB := $(VENV)/.matplotlib-$(MATPLOTLIB_VERSION)
MODEL_RUN ?= build/model
PLOTS := $(VENV)/bin/python scripts/datasheet_plots.py

.PHONY: datasheet-plots datasheet-power-plot datasheet-codes-plot datasheet-transfer-plot area-estimate

$(MATPLOTLIB): $(VENV)/bin/pytest
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib==$(MATPLOTLIB_VERSION)
	touch $@

# the plots read what earlier runs wrote and fail, naming the run, when a file is missing
datasheet-plots: datasheet-power-plot datasheet-codes-plot datasheet-transfer-plot

datasheet-power-plot: $(MATPLOTLIB)
	$(PLOTS) power --delay-line $(DELAY_LINE_TYP_RUN)/typ.log --lane-dff $(LANE_DFF_RUN)/run.log \
		--system build/demo/spec/system/tt/post.log -o doc/power_by_block.png

datasheet-codes-plot: $(MATPLOTLIB)
	$(PLOTS) codes $(MODEL_RUN)/codes_tt.txt -o doc/thresholds_by_code.png

datasheet-transfer-plot: $(MATPLOTLIB)
	$(PLOTS) transfer $(MODEL_RUN)/transfer_tt.txt -o doc/transfer_curve.png

area-estimate:
	$(PYTHON) scripts/area_estimate.py
