# The clock reaches eleven sinks through the synthesised buffer and needs no tree, so the
# tree builder is shown a virtual clock and inserts nothing.
delete_clock [all_clocks]
create_clock -name clock -period 100
