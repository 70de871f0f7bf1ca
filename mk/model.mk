MODEL_RUN ?= build/model
# the cells as the model bench simulates them, with the extracted sense array
MODEL_CELLS ?= build/signoff/skimrail.sim.model/spec/model/tt/cells.spice
MODEL_SOURCES := $(wildcard model/*.py) benches/environment.sp $(wildcard cells/*.spice)

.PHONY: model-records model-transfer model-codes model-drift

model-records: model-transfer model-codes model-drift

$(MODEL_RUN)/parameters_%.json: $(MODEL_SOURCES) scripts/model_records.py
	$(PYTHON) scripts/model_records.py characterise $* --cells $(MODEL_CELLS) -o $@

model-transfer: $(MODEL_RUN)/parameters_tt.json
	$(PYTHON) scripts/model_records.py transfer $< -o $(MODEL_RUN)/transfer_tt.txt

model-codes: $(MODEL_RUN)/parameters_tt.json
	$(PYTHON) scripts/model_records.py codes $< -o $(MODEL_RUN)/codes_tt.txt

# two lane bench runs check lane 3 on transistors with the tt code held
model-drift: $(addprefix $(MODEL_RUN)/parameters_,$(addsuffix .json,tt vdd_low vdd_high cold hot))
	$(PYTHON) scripts/model_records.py drift $(MODEL_RUN)/parameters_tt.json \
		--vdd $(MODEL_RUN)/parameters_vdd_low.json $(MODEL_RUN)/parameters_vdd_high.json \
		--temp $(MODEL_RUN)/parameters_cold.json $(MODEL_RUN)/parameters_hot.json \
		--check vdd_high hot --cells $(MODEL_CELLS) -o $(MODEL_RUN)/drift_tt.txt
