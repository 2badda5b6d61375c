agrafe-pump enabled with VREF at 0 V
.include ../cells/agrafe_pump.spice
.include ../cells/pump_core.spice

* SUPPLY AND INPUTS
* EN stays low through the operating point, so the comparator and its latch start from the
* state they take at power-up.
Vvdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n)
Rclk clk_source clk 50
Ven en_source 0 PWL(0 0 1u 0 1.001u {vdd})
Ren en_source en 50
Vref vref_source 0 0
Rref vref_source vref 10k

* MACRO
Xdut vdd 0 clk en vref vout ready agrafe_pump

* LOAD
* As in the start-up bench, the load draws its full current only above 0.2 V.
Cload vout 0 40p
Bload vout 0 I={iload * min(1, max(v(vout), 0) / 0.2)}
Cready ready 0 5f

.tran 5n 7u

.control
set wr_singlescale
set wr_vecnames
run
let clkp = v(xdut.clkp)
let below = v(xdut.below)
wrdata no_reference.dat clk clkp en ready vout below
.endc
.end
