# oripstat channel

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/oripstat.toml

.PHONY: setup test channel slice layout layout-trial signoff check clean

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

layout:
	$(PYTHON) layout/core.py

layout-trial:
	$(PYTHON) layout/trial/devices.py
	$(PYTHON) layout/core.py --cell ota_core --out build/layout/ota_core.gds
	signoff run layout/trial/ota.toml --only drc,lvs

signoff:
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
