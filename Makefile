# oripstat channel

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/oripstat.toml
CONFIGS := signoff/oripstat.toml signoff/core.toml
LAYOUT := build/layout/core.gds
JOBS ?= 2

.PHONY: setup test layout picture channel slice flow flow-picture signoff check crossings clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: setup
	$(VENV)/bin/python -m pytest tests

# Draw the core
layout: $(LAYOUT)

$(LAYOUT): layout/core.py $(VENV)/.installed
	$(VENV)/bin/python layout/core.py --out $@

# Render the committed picture of the core
picture: $(LAYOUT)
	$(VENV)/bin/python layout/render.py $(LAYOUT) doc/core_layout.png --width 920 --height 420

channel: $(LAYOUT)
	signoff sim $(CONFIG) channel --corner typical

slice: channel
	$(PYTHON) scripts/time_slice.py

# Place and route the control with the stock OpenROAD flow
flow:
	bash flow/run.sh

# Render the committed picture of the routed control
flow-picture: $(VENV)/.installed
	test -f build/flow/results/sky130hd/control/base/6_final.gds || bash flow/run.sh
	$(VENV)/bin/python layout/render.py build/flow/results/sky130hd/control/base/6_final.gds \
		doc/control_layout.png --width 600 --height 600

# Run every configuration, then print the open rows
signoff: $(LAYOUT)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# Run each block's shortest bench once at the crossings of the ranges, outside CI
crossings: $(LAYOUT)
	signoff sim -j $(JOBS) --out build/crossings bench/crossings.toml loop transfer leakage offset decision channel

clean:
	rm -rf build
