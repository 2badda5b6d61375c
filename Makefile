BUILD := build
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all layout layout-png datasheet-plots logic flow test signoff model reversion-corners crossings idle-share op-check long-runs comparator-tolerance clean

LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: $(BUILD)/pulse_skip.spice layout

# LAYOUT
# Each script draws its cell from the kit's device generators and writes CELL.gds in the
# current folder.
layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1
	test -s $@

# Pictures of the drawn cells for the documents, committed as generated files.
layout-png: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: $(BUILD)/layout/%.gds scripts/layout_png.py
	$(if $(PYTHON_EXE),,$(error PYTHON_EXE is not set))
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# PULSE-SKIP LOGIC
$(BUILD)/pulse_skip.json: rtl/pulse_skip.sv scripts/synth_pulse_skip.tcl
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	mkdir -p $(BUILD)
	BUILD=$(BUILD) yosys -q -l $(BUILD)/pulse_skip.yosys.log -c scripts/synth_pulse_skip.tcl

$(BUILD)/pulse_skip.spice: $(BUILD)/pulse_skip.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< --kit $(KIT_SPICE) --top pulse_skip --output $@

# LOGIC BENCH
logic: $(BUILD)/pulse_skip.json
	python3 scripts/logic_bench.py --out $(BUILD)/logic

# LOGIC FLOW
# The stock OpenROAD flow places and routes the synthesised netlist, outside the sign-off.
flow: $(BUILD)/pulse_skip.spice
	python3 scripts/flow.py --out $(BUILD)/flow

# DATASHEET PLOTS
# From the sign-off run in build/signoff, outside CI. matplotlib must be importable by PLOT_PYTHON.
PLOT_PYTHON ?= python3
datasheet-plots:
	$(PLOT_PYTHON) scripts/datasheet_plots.py $(BUILD)/signoff/agrafe_pump/spec --out doc

# CHECKS
test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/agrafe_pump.toml

# BEHAVIOURAL MODEL
# The model bench of the sign-off at each corner in turn, outside CI, one folder a corner.
model: all
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/agrafe_pump.toml model --corner $$corner --out $(BUILD)/model/$$corner || exit 1; \
	done

# CORNER RUNS
# Outside CI, on a variant of the sign-off configuration written under build/corner_runs.
reversion-corners: all
	python3 scripts/corner_runs.py reversion

crossings: all
	python3 scripts/corner_runs.py crossings

# Each block's share of the no-load supply current at tt and ff_hot, outside CI.
idle-share: all
	python3 scripts/idle_share.py

# The operating point of every steady and supply-step run of the sign-off, runs cut to 0.1 us.
op-check: all
	python3 scripts/op_check.py

# From the decks of the sign-off in build/signoff, outside CI: long steady runs whose first
# window is compared with one 50 us later, and the runs whose comparator decisions crossed
# furthest again at reltol 1e-4.
long-runs:
	python3 scripts/rerun_steady.py long

comparator-tolerance:
	python3 scripts/rerun_steady.py tolerance

clean:
	rm -f $(BUILD)/pulse_skip.*
	rm -rf $(BUILD)/layout
