# oripstat channel

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/oripstat.toml

.PHONY: setup test channel slice signoff check clean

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

clean:
	rm -rf build
