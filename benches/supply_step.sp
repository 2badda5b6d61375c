agrafe-pump supply step up and back down at one load
.include ../cells/agrafe_pump.spice
.include ../cells/pump_core.spice

* SUPPLY AND INPUTS
* CLK and EN swing to the stepping supply, as the core logic that drives them would.
.param vhigh = {vdd + 0.36}
* Each level holds 5 us: 2 us to settle and 3 us of window, some ten bursts at 5 uA on the low
* supply and five on the high one.
Vvdd vdd 0 PWL(0 {vdd} 5u {vdd} 6u {vhigh} 11u {vhigh} 12u {vdd} 17u {vdd})
Vclk clk_unit 0 PULSE(0 1 5n 1n 1n 49n 100n)
Bclk clk_source 0 V=v(vdd)*v(clk_unit)
Rclk clk_source clk 50
Ven en_unit 0 PWL(0 0 150n 0 151n 1)
Ben en_source 0 V=v(vdd)*v(en_unit)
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
* Every node of the pump core starts where a burst leaves it, as in the steady bench.
.param vop = 4.0 v1p = {(4.0 + vdd)/2 + 0.05}
.ic v(vout)={vop} v(xdut.v1)={v1p}
.ic v(xdut.xcore.f1a)={v1p} v(xdut.xcore.f1b)={vdd} v(xdut.xcore.g1a)={vdd} v(xdut.xcore.g1b)={1.78*vdd}
.ic v(xdut.xcore.h1a)={v1p - 0.9*vdd} v(xdut.xcore.h1b)={v1p}
.ic v(xdut.xcore.wr1)={1.9*vdd} v(xdut.xcore.w1a)={1.9*vdd} v(xdut.xcore.w1b)={vdd}
.ic v(xdut.xcore.f2a)={v1p} v(xdut.xcore.f2b)={vop} v(xdut.xcore.g2a)={v1p + 0.8*vdd} v(xdut.xcore.g2b)={v1p}
.ic v(xdut.xcore.h2a)={vop} v(xdut.xcore.h2b)={vop - 0.87*vdd}
.ic v(xdut.xcore.wr2)={v1p + 0.9*vdd} v(xdut.xcore.w2a)={v1p} v(xdut.xcore.w2b)={v1p + 0.9*vdd}

* The operating point takes dynamic gmin stepping, as in the steady bench.
.option itl1=1000 gminsteps=1

.tran 5n 17u

.control
set wr_singlescale
set wr_vecnames
save vdd clk vout i(vvdd) xdut.clkp xdut.v1
+ xdut.xcore.f1a xdut.xcore.f1b xdut.xcore.g1a xdut.xcore.g1b xdut.xcore.h1a xdut.xcore.h1b xdut.xcore.wr1
+ xdut.xcore.f2a xdut.xcore.f2b xdut.xcore.g2a xdut.xcore.g2b xdut.xcore.h2a xdut.xcore.h2b xdut.xcore.wr2
+ xdut.xcore.w1a xdut.xcore.w1b xdut.xcore.w2a xdut.xcore.w2b
run
let ivdd = i(vvdd)
let clkp = v(xdut.clkp)
let v1 = v(xdut.v1)
let s1_a = v(xdut.xcore.f1a)
let s1_b = v(xdut.xcore.f1b)
let s1_ga = v(xdut.xcore.g1a)
let s1_gb = v(xdut.xcore.g1b)
let s1_ha = v(xdut.xcore.h1a)
let s1_hb = v(xdut.xcore.h1b)
let s1_wr = v(xdut.xcore.wr1)
let s1_wa = v(xdut.xcore.w1a)
let s1_wb = v(xdut.xcore.w1b)
let s2_a = v(xdut.xcore.f2a)
let s2_b = v(xdut.xcore.f2b)
let s2_ga = v(xdut.xcore.g2a)
let s2_gb = v(xdut.xcore.g2b)
let s2_ha = v(xdut.xcore.h2a)
let s2_hb = v(xdut.xcore.h2b)
let s2_wr = v(xdut.xcore.wr2)
let s2_wa = v(xdut.xcore.w2a)
let s2_wb = v(xdut.xcore.w2b)
wrdata supply_step.dat clk clkp vout ivdd vdd v1 s1_a s1_b s1_ga s1_gb s1_ha s1_hb s1_wr s1_wa s1_wb
+ s2_a s2_b s2_ga s2_gb s2_ha s2_hb s2_wr s2_wa s2_wb
.endc
.end
