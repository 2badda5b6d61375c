# Every cell and net of the synthesised netlist stays as it is, so that the routed netlist is
# the one that the transistor benches simulate.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
