# oripstat channel

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/oripstat.toml
CONFIGS := signoff/oripstat.toml signoff/core.toml signoff/bias.toml signoff/comparator.toml
MACRO_CONFIG := signoff/channel.toml
BLOCKS := core bias comparator
LAYOUTS := $(foreach block,$(BLOCKS),build/layout/$(block).gds)
JOBS ?= 2
CONTROL := build/control

.PHONY: setup test layout blocks macro macro-count picture plots control channel channel-transistors slice flow flow-picture signoff check check-blocks check-channel check-macro check-oripstat crossings powerup range clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# The tests compare the simulated control with the routed one, so they need the flow's results.
test: setup control
	$(VENV)/bin/python -m pytest tests

# Draw the analog blocks, then the channel as one macro with its LEF
layout: blocks macro

blocks: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/devices.py $(VENV)/.installed
	$(VENV)/bin/python layout/$*.py --out $@

MACRO := build/layout/channel.gds build/layout/channel.lef build/layout/control.gds
OUTPUTS := FIRE $(foreach bit,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14,COUNT_$(bit)) OVF OVR VALID

macro: $(MACRO)

build/layout/channel.gds: layout/channel.py layout/devices.py $(LAYOUTS) $(CONTROL)/control.spice
	$(VENV)/bin/python layout/channel.py --out $@

# The routed control as a block of its own, which the macro's configuration extracts
build/layout/control.gds: layout/control.py layout/channel.py $(CONTROL)/control.spice
	$(VENV)/bin/python layout/control.py --out $@

build/layout/channel.lef: build/layout/channel.gds scripts/write_lef.py
	$(VENV)/bin/python scripts/write_lef.py $< $@ --cell channel --outputs "$(OUTPUTS)" \
		--inouts WE --power VDD --ground VSS

# Render the committed pictures of the blocks
PICTURE_core := --width 920 --height 420
PICTURE_bias := --width 480 --height 640
PICTURE_comparator := --width 600 --height 800
PICTURE_channel := --width 1000 --height 600

picture: $(LAYOUTS) build/layout/channel.gds
	$(foreach block,$(BLOCKS) channel,$(VENV)/bin/python layout/render.py build/layout/$(block).gds \
		doc/$(block)_layout.png $(PICTURE_$(block)) &&) true

# Place and route the control, then write its routed netlist as SPICE
# The benches read copies in build/control, because the flow bench empties build/flow when it
# runs again.
FLOW_RESULTS := build/flow/results/sky130hd/control/base
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONTROL_PORTS := VDD VSS CLK RESET_N FIRE RST_B COMPARE_CLK FIRE_RESET $(foreach bit,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14,COUNT_$(bit)) OVF OVR VALID
ROUTED := 6_final.cdl 6_final.spef 6_final.def 6_final.v 6_final.gds

control: $(CONTROL)/control.spice $(CONTROL)/cut/logic_cells.toml

$(CONTROL)/control.spice: rtl/control.sv $(wildcard flow/*) scripts/cdl_to_control.py
	bash flow/run.sh
	rm -rf $(CONTROL) && mkdir -p $(CONTROL)
	cp $(addprefix $(FLOW_RESULTS)/,$(ROUTED) 6_final.odb 6_final.sdc) $(CONTROL)/
	$(PYTHON) scripts/cdl_to_control.py $(CONTROL)/6_final.cdl $(CONTROL)/6_final.spef $@ \
		--cells $(CELLS)/spice/sky130_fd_sc_hd.spice --ports "$(CONTROL_PORTS)" \
		--lvs $(CONTROL)/control_lvs.spice

# Cut the routed control at its analog boundary, with the logic's delays at every corner
# Each corner's delays come from the kit's Liberty nearest to it in process, supply and
# temperature. The project's corners use the flow's own slow and fast libraries.
LIBERTY := $(CELLS)/lib/sky130_fd_sc_hd__
CUT_CORNERS := typical:tt_025C_1v80 slow:ss_n40C_1v60 fast:ff_100C_1v95 \
	fast_hot_low_supply:ff_100C_1v65 slow_cold_high_supply:ss_n40C_1v76 typical_cold:tt_025C_1v80 \
	typical_hot:tt_100C_1v80 slow_low_rc:ss_n40C_1v60 fast_high_rc:ff_100C_1v95
CUT_NAMES := $(foreach corner,$(CUT_CORNERS),$(firstword $(subst :, ,$(corner))))

$(CONTROL)/cut/logic_cells.toml: $(CONTROL)/control.spice scripts/cut_control.py scripts/logic_cells.py flow/sdf.tcl
	rm -rf $(CONTROL)/cut $(CONTROL)/sdf && mkdir -p $(CONTROL)/sdf
	$(foreach corner,$(CUT_CORNERS),LIBERTY=$(LIBERTY)$(lastword $(subst :, ,$(corner))).lib RESULTS=$(CONTROL) \
		SDF=$(CONTROL)/sdf/$(firstword $(subst :, ,$(corner))).sdf openroad -exit -no_init flow/sdf.tcl \
		> $(CONTROL)/sdf/$(firstword $(subst :, ,$(corner))).log 2>&1 &&) true
	$(PYTHON) scripts/cut_control.py --verilog $(CONTROL)/6_final.v --cdl $(CONTROL)/6_final.cdl \
		--spef $(CONTROL)/6_final.spef --def $(CONTROL)/6_final.def --cells $(CELLS)/spice/sky130_fd_sc_hd.spice \
		--verilog-library $(CELLS)/verilog/primitives.v $(CELLS)/verilog/sky130_fd_sc_hd.v \
		--ports "$(CONTROL_PORTS)" --whole $(CONTROL)/control.spice --out $(CONTROL)/cut \
		$(foreach corner,$(CUT_CORNERS),--liberty $(firstword $(subst :, ,$(corner)))=$(LIBERTY)$(lastword $(subst :, ,$(corner))).lib \
			--sdf $(firstword $(subst :, ,$(corner)))=$(CONTROL)/sdf/$(firstword $(subst :, ,$(corner))).sdf)
	$(PYTHON) scripts/logic_cells.py $@ --file $(CONTROL)/cut/logic_cells.txt

# Run the loop and model benches at every corner and draw the datasheet's curves
plots: $(LAYOUTS) control
	signoff sim $(CONFIG) loop
	signoff sim $(CONFIG) model
	cd scripts && ../$(VENV)/bin/python datasheet_plots.py --loop ../build/signoff/oripstat.sim.loop/spec/loop \
		--model ../build/signoff/oripstat.sim.model/spec/model --out ../doc

channel: $(LAYOUTS) control
	signoff sim $(CONFIG) channel --corner typical

# Convert with the whole control as transistors at every corner, outside CI
channel-transistors: $(LAYOUTS) control
	signoff sim -j 3 --out build/channel-transistors bench/transistors.toml channel

# Time a slice of the channel deck that signoff writes: CPU of the operating point and of a clock
# CONFIG=... slices the deck of another configuration, for example one without a layout key.
# CONFIG=bench/transistors.toml slices the channel with the whole control as transistors.
slice: $(LAYOUTS) control
	$(PYTHON) scripts/time_slice.py --bench channel --corner typical --config $(CONFIG)

# Place and route the control with the stock OpenROAD flow
flow:
	bash flow/run.sh

# Render the committed picture of the routed control
flow-picture: $(VENV)/.installed control
	$(VENV)/bin/python layout/render.py $(CONTROL)/6_final.gds \
		doc/control_layout.png --width 600 --height 600

# Run every configuration, then print each log and the open rows
# Three lanes run side by side, and every step writes its own log into build/check:
#   blocks    core, bias and comparator, one after another on 2 cores, about four minutes
#   channel   the tests (check) or the routed control (signoff), then oripstat on all but one
#             core, because its agreement bench runs a second ngspice at typical
#   macro     once the channel lane's first step has passed: the macro's layout, the control's
#             kit cells on 2 cores, and the macro's channel on 3, one core for each corner
# oripstat starts as early as it can, because its 10 nA conversion is CI's longest run, and the
# other lanes run at a lower priority, so that the conversion keeps a core of its own while
# the lanes overlap. A failed step fails the target once every lane has ended.
# SIGNOFF=... runs the configurations with a stand-in, to test this recipe.
SIGNOFF := signoff
ORIPSTAT_JOBS := $(shell n=$$(nproc); [ $$n -gt 2 ] && echo $$((n - 1)) || echo 2)
LATER := nice -n 10
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
CELLS_CONFIG := $(CONTROL)/cut/logic_cells.toml
CHECK_LOGS := build/check
FIRST_signoff := control
FIRST_check := test

signoff check: setup $(LAYOUTS)
	@mkdir -p $(CHECK_LOGS) && rm -f $(CHECK_LOGS)/*.log; \
	$(MAKE) --no-print-directory check-channel FIRST=$(FIRST_$@) & channel=$$!; \
	$(MAKE) --no-print-directory check-blocks; status=$$?; \
	wait $$channel || status=1; \
	for step in $(notdir $(BLOCK_CONFIGS:.toml=)) $(FIRST_$@) macro cells oripstat channel; do \
		echo "--- $$step"; cat $(CHECK_LOGS)/$$step.log 2>/dev/null || echo "not run"; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Blocks lane: each block runs whatever the one before gave
check-blocks:
	@status=0; for config in $(BLOCK_CONFIGS); do \
		$(LATER) $(SIGNOFF) run -j 2 $$config > $(CHECK_LOGS)/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; exit $$status

# Channel lane: the first step, then oripstat beside the macro lane
check-channel:
	@$(MAKE) --no-print-directory $(FIRST) > $(CHECK_LOGS)/$(FIRST).log 2>&1
	@$(MAKE) --no-print-directory check-macro & macro=$$!; \
	$(MAKE) --no-print-directory check-oripstat; status=$$?; \
	wait $$macro || status=1; exit $$status

check-oripstat:
	@$(SIGNOFF) run -j $(ORIPSTAT_JOBS) $(CONFIG) > $(CHECK_LOGS)/oripstat.log 2>&1

# Macro lane: each step waits for the one before to pass
check-macro:
	@$(LATER) $(MAKE) --no-print-directory macro > $(CHECK_LOGS)/macro.log 2>&1
	@$(LATER) $(SIGNOFF) run -j 2 $(CELLS_CONFIG) --only logic > $(CHECK_LOGS)/cells.log 2>&1
	@$(LATER) $(SIGNOFF) run -j 3 $(MACRO_CONFIG) > $(CHECK_LOGS)/channel.log 2>&1

# Run each block's shortest bench once at the crossings of the ranges, outside CI
crossings: $(LAYOUTS) control
	signoff sim -j $(JOBS) --out build/crossings bench/crossings.toml loop transfer leakage offset comparator startup standby channel

# Step VSET to 0.4 and 0.6 V with the reset switch closed at every corner, outside CI
powerup: build/layout/core.gds build/layout/bias.gds
	signoff sim -j 2 --out build/powerup bench/powerup.toml powerup --at vset=0.4,0.6

# Convert 100 nA on the extracted macro at typical, outside CI
macro-count: $(MACRO)
	signoff sim --out build/macro-count bench/macro.toml channel --corner typical

# Run the model from 1 to 150 nA at every corner, the verified range that OVR bounds
range: $(LAYOUTS) control
	signoff sim -j 3 --out build/range bench/range.toml range

clean:
	rm -rf build
