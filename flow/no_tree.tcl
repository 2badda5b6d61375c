# The clock reaches its sinks through the synthesised buffer and clock gate and needs no tree, so the
# tree builder is shown a virtual clock and inserts nothing.
delete_clock [all_clocks]
create_clock -name clock -period 100
