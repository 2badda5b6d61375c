export DESIGN_NAME = pulse_skip
export DESIGN_NICKNAME = pulse_skip
export PLATFORM = sky130hd

# The flow places and routes the netlist that the transistor benches simulate, so it skips
# synthesis and inserts no buffer or gate of its own.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/pulse_skip.v
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# FLOORPLAN
# The core holds one met4 and one met5 strap of the stock power grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# NETLIST KEPT
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
export DONT_BUFFER_PORTS = 1
export TNS_END_PERCENT = 0
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/no_tree.tcl
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/clock.tcl
export SKIP_ANTENNA_REPAIR = 1
