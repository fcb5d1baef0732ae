# oripstat channel

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/oripstat.toml

.PHONY: setup test channel slice signoff check crossings clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: setup
	$(VENV)/bin/python -m pytest tests

channel:
	signoff sim $(CONFIG) channel --corner typical

slice: channel
	$(PYTHON) scripts/time_slice.py

signoff:
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

check: test signoff

# Run each block's shortest bench once at the crossings of the ranges, outside CI
crossings:
	signoff sim -j 2 --out build/crossings bench/crossings.toml loop transfer leakage offset decision channel

clean:
	rm -rf build
