agrafe-pump steady state at one load
.include ../cells/agrafe_pump.spice
.include ../cells/pump_core.spice

* SUPPLY AND INPUTS
Vvdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n)
Rclk clk_source clk 50
Ven en_source 0 PWL(0 0 150n 0 151n {vdd})
Ren en_source en 50
Vref vref_source 0 1.2
Rref vref_source vref 10k

* MACRO
Xdut vdd 0 clk en vref vout ready agrafe_pump

* LOAD
Cload vout 0 40p
Iload vout 0 {iload}
Cready ready 0 5f

* NEAR REGULATION
* The stage and flying nodes start at their resting values, so the first burst is already a
* regulated one.
.ic v(vout)=4.0 v(xdut.v1)={(4.0 + vdd)/2 + 0.05}

.param tstop = {iload < 1e-6 ? 40u : 10u}
.tran 5n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
let ivdd = i(vvdd)
let clkp = v(xdut.clkp)
let v1 = v(xdut.v1)
let pa = v(xdut.pa)
let pb = v(xdut.pb)
let qa = v(xdut.qa)
let qb = v(xdut.qb)
let s1_a = v(xdut.xcore.xstage1.a)
let s1_b = v(xdut.xcore.xstage1.b)
let s1_ga = v(xdut.xcore.g1a)
let s1_gb = v(xdut.xcore.g1b)
let s2_a = v(xdut.xcore.xstage2.a)
let s2_b = v(xdut.xcore.xstage2.b)
let s2_ga = v(xdut.xcore.g2a)
let s2_gb = v(xdut.xcore.g2b)
let fb = v(xdut.fb)

* WELLS
* Each stage ties its p-well and deep n-well to its input inside pump_core, so both read the
* stage input net.
let s1_pw = v(vdd)
let s1_dnw = v(vdd)
let s2_pw = v(xdut.v1)
let s2_dnw = v(xdut.v1)
wrdata steady.dat clk clkp vout ivdd vdd v1 pa pb qa qb s1_a s1_b s1_ga s1_gb s2_a s2_b s2_ga s2_gb
+ fb vref s1_pw s1_dnw s2_pw s2_dnw
.endc
.end
