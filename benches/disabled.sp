agrafe-pump supply current while disabled, with CLK running and stopped
.include ../cells/agrafe_pump.spice
.include ../cells/pump_core.spice

* SUPPLY AND INPUTS
* EN stays low for the whole run. CLK runs 50 periods and then rests low.
Vvdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n 50)
Rclk clk_source clk 50
Ven en_source 0 0
Ren en_source en 50
Vref vref_source 0 1.2
Rref vref_source vref 10k

* MACRO
Xdut vdd 0 clk en vref vout ready agrafe_pump

* LOAD
Cload vout 0 40p
Cready ready 0 5f

* WINDOWS
* Each window is whole clock periods, from one rising edge of CLK to another. The first
* microsecond is left out so that the operating point's transients have died away.
.tran 5n 8.1u

.control
save clk i(vvdd)
run
meas tran clk_amps avg i(vvdd) from=1.005u to=5.005u
meas tran noclk_amps avg i(vvdd) from=6.005u to=8.005u
let clk_ua = -clk_amps * 1e6
let noclk_ua = -noclk_amps * 1e6
echo "disabled_current_clk = $&clk_ua"
echo "disabled_current_noclk = $&noclk_ua"
.endc

.end
