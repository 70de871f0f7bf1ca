NOISE_CORNER ?= tt
NOISE_FLAGS ?=

.PHONY: code-noise

# timing noise estimate from .noise and transition widths at one corner, on the schematic sense array unless
# NOISE_FLAGS gives --array build/extracted/sense_array.spice
code-noise:
	$(PYTHON) scripts/code_noise.py $(NOISE_CORNER) $(NOISE_FLAGS)
