set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build $::env(BUILD)

# READ
# read_verilog -sv keeps the EN clear of the two clock-gate latches as an asynchronous
# reset ($adlatch), which maps to dlrtn; read_slang turns it into gate logic on CLK. It also
# defines SYNTHESIS, which takes the kit's integrated clock gate in place of its model.
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/pulse_skip.sv
yosys hierarchy -check -top pulse_skip

# MAP
yosys synth -top pulse_skip -flatten
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# CLOCK INPUT BUFFER
# The CLK pin sees a 1 ns edge through the source impedance. Fed to the flops directly, their
# clock inverters switch at thresholds that mismatch spreads, and the second synchroniser
# flop lost its data in some samples at ff_hot, so the input clock gate, which feeds every flop
# and gate, takes a buffered CLK.
yosys iopadmap -bits -inpad sky130_fd_sc_hd__clkbuf_2 X:A pulse_skip/CLK

# OUTPUT DRIVERS
yosys iopadmap -bits -outpad sky130_fd_sc_hd__clkbuf_4 A:X pulse_skip/CLKC pulse_skip/CLKP
yosys iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X pulse_skip/READY pulse_skip/CLEAR
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert

# WRITE
# The JSON keeps the blackbox of every kit cell in use, so that the converter knows which
# pins are outputs and may stay open (LO of the tie cell).
yosys hierarchy -top pulse_skip
yosys write_json $build/pulse_skip.json
yosys write_verilog -noattr -selected -noexpr $build/pulse_skip.v
yosys tee -q -o $build/pulse_skip.stat stat -liberty $liberty
