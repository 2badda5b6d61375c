agrafe-pump enable, load steps, disable and re-enable
.include ../cells/agrafe_pump.spice
.include ../cells/pump_core.spice

* SUPPLY AND INPUTS
Vvdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n)
Rclk clk_source clk 50
Vref vref_source 0 1.2
Rref vref_source vref 10k
Ren en_source en 50

* MACRO
Xdut vdd 0 clk en vref vout ready agrafe_pump

* LOAD
* The load is a current mirrored from a sense source, so the table records it.
Cload vout 0 40p
Cready ready 0 5f
Vsense load_sense 0 0
Fload vout 0 Vsense 1
Iload 0 load_sense PWL(0 5u {tdown} 5u {tdown + 10n} 0 {tup} 0 {tup + 10n} 5u)

* OUTPUT BEFORE ENABLE
* The output starts at 3.0 V, as after a long disable, so the first enable pumps it the last
* volt to regulation. The start-up bench enables from the DC state at every corner.
.ic v(vout)=3.0
.option itl1=1000 gminsteps=1

* SCHEDULE
* The times hold at tt, where the run takes place, each with a margin of at least a ripple
* period at 5 uA. The load draws 5 uA from the start, and EN rises at 0.5 us. Each disable
* starts 20 ns after a rising CLK edge that passed no pump edge, once the window after READY
* holds a few bursts. The load falls at tdown, near the end of a loaded ripple period, where the
* output is close to its trip point, so that the loop starts its first no-load burst 0.6 us
* later. Falling just after a burst, the load left the output 6 us above its trip point. The
* load rises again at tup, once the no-load window has taken a whole ripple period, and the run
* stops at the third burst start after tup, which ends the last window.
.param toff1 = 4.525u
.param ton1 = {toff1 + 2u}
.param toff2 = {ton1 + 3.5u}
.param ton2 = {toff2 + 10u}
.param tdown = {ton2 + 4.85u}
.param tup = {tdown + 10.5u}
.param tstop = {tup + 5u}
Ven en_source 0 PWL(0 0 0.5u 0 0.501u {vdd} {toff1} {vdd} {toff1 + 1n} 0 {ton1} 0 {ton1 + 1n} {vdd}
+ {toff2} {vdd} {toff2 + 1n} 0 {ton2} 0 {ton2 + 1n} {vdd})

* END OF THE RUN
Bclkp_copy clkp_copy 0 V = v(xdut.clkp)
Xcounter clkp_copy count burst_counter vdd={vdd} settle={tup}
.include burst_counter.inc
Bstop_margin stop_margin 0 V = v(count) - 2.5
.tran 5n {tstop}

.control
set wr_singlescale
set wr_vecnames
stop when v(stop_margin) > 0
save clk en ready vout i(vsense) i(vvdd) xdut.clkp stop_margin
run
let clkp = v(xdut.clkp)
let iload = i(vsense)
let ivdd = i(vvdd)
wrdata sequence.dat clk clkp en ready vout iload ivdd
.endc
.end
