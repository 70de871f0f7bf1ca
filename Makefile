PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test unit signoff demo clean

all: build

include $(wildcard mk/*.mk)

build: build-cosim

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest

unit: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests/cases

signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		echo "=== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; \
	exit $$status

test: build unit signoff

demo: build
	signoff sim signoff/skimrail.toml system --corner tt --out build/demo
	@grep -E '^(cal_code|cal_fail|cal_cycles|read_[0-9]+mv|lane3_at_[0-9]+mv|power_uw) = ' build/demo/spec/system/tt/post.log

clean:
	rm -rf build
