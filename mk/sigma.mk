SIGMA_SEEDS ?= 20
SIGMA_JOBS ?= 4

.PHONY: sigma-shares

# lane sigma with mismatch on in one block at a time, over the signoff mismatch seeds
sigma-shares:
	$(PYTHON) scripts/sigma_shares.py --seeds $(SIGMA_SEEDS) --jobs $(SIGMA_JOBS)
