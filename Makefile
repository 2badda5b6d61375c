BUILD := build
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all test signoff dr3 reversion-corners idle-share clean

all: $(BUILD)/pulse_skip.spice

# PULSE-SKIP LOGIC
$(BUILD)/pulse_skip.json: rtl/pulse_skip.sv scripts/synth_pulse_skip.tcl
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	mkdir -p $(BUILD)
	BUILD=$(BUILD) yosys -q -l $(BUILD)/pulse_skip.yosys.log -c scripts/synth_pulse_skip.tcl

$(BUILD)/pulse_skip.spice: $(BUILD)/pulse_skip.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< --kit $(KIT_SPICE) --top pulse_skip --output $@

# CHECKS
test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/agrafe_pump.toml

# DESIGN REVIEW RUNS
# The steady bench with and without the parasitic npn at each flying node, outside CI.
dr3: all
	python3 scripts/dr3_npn.py

# The reversion bench at ff_hot and at ff, -40 C, 1.98 V, outside CI.
reversion-corners: all
	signoff sim benches/reversion_corners.toml reversion

# Each block's share of the no-load supply current at tt and ff_hot, outside CI.
idle-share: all
	python3 scripts/idle_share.py

clean:
	rm -f $(BUILD)/pulse_skip.*
