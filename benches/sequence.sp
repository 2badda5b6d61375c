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
Iload 0 load_sense PWL(0 0 {tstep} 0 {tstep + 10n} 5u {tback} 5u {tback + 10n} 0)

* SCHEDULE
* No load until READY and one ripple period after it (bursts near 7 and 16 us at tt), 5 uA from
* tstep, and back to no load at tback for one more period (bursts near 55, 64 and 73 us at tt).
* The first disable starts 20 ns after a rising CLK edge that passed no pump edge.
.param tstep = 20u
.param toff1 = {toff1_start}
.param ton1 = {toff1_start + 2u}
.param toff2 = 34.025u
.param ton2 = 44.025u
.param tback = 54u
.param tstop = 78u
.param toff1_start = 26.025u
Ven en_source 0 PWL(0 0 0.5u 0 0.501u {vdd} {toff1} {vdd} {toff1 + 1n} 0 {ton1} 0 {ton1 + 1n} {vdd}
+ {toff2} {vdd} {toff2 + 1n} 0 {ton2} 0 {ton2 + 1n} {vdd})

.tran 5n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
let clkp = v(xdut.clkp)
let iload = i(vsense)
wrdata sequence.dat clk clkp en ready vout iload
.endc
.end
