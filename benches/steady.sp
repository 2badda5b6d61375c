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
* Every node of the pump core starts at the level where a burst leaves it when CLKP stops low,
* so the first burst is already a regulated one: V1 near its regulated level, each stage's A on
* its output and B on its input (stage 2 the other way round), the raised NMOS gate and the
* lowered PMOS gate of each stage at the levels that their doublers reached in the sign-off
* runs, and the well rails a little under the flying-node peaks. Left at the operating point,
* which stands for an endless skip, both halves of each stage sat halfway and the rails low, so
* the first burst lifted VOUT by 150 mV where later ones lift it by 100 mV (ff_hot, no load).
*
* VOUT starts at 4.0 V, near the nominal trip point, where a burst starts in long operation. A
* sample that trips higher pumps at its first decision, 405 ns into the run, and that burst is
* left out of the window, which opens at the first burst that the loop starts from its own trip
* point after a skipped cycle. A window that opened at the preset would read about half of such
* a sample's offset with no load.
*
* With no load V1 starts 20 mV over the midpoint of VDD and VOUT, where it stands at a burst
* start after a long skip at every corner. Started 50 mV over it, the first period read 2 to 3 mV
* more ripple than the second, so the window had to wait for the second. With a load the settle
* time takes V1 to its level before the window opens.
.param vop = 4.0
.param v1p = {(vop + vdd)/2 + (iload < 1e-6 ? 0.02 : 0.05)}
.ic v(vout)={vop} v(xdut.v1)={v1p}
.csparam vop_preset = {vop}
.ic v(xdut.xcore.f1a)={v1p} v(xdut.xcore.f1b)={vdd} v(xdut.xcore.g1a)={vdd} v(xdut.xcore.g1b)={1.78*vdd}
.ic v(xdut.xcore.h1a)={v1p - 0.9*vdd} v(xdut.xcore.h1b)={v1p}
.ic v(xdut.xcore.wr1)={1.9*vdd} v(xdut.xcore.w1a)={1.9*vdd} v(xdut.xcore.w1b)={vdd}
.ic v(xdut.xcore.f2a)={v1p} v(xdut.xcore.f2b)={vop} v(xdut.xcore.g2a)={v1p + 0.8*vdd} v(xdut.xcore.g2b)={v1p}
.ic v(xdut.xcore.h2a)={vop} v(xdut.xcore.h2b)={vop - 0.87*vdd}
.ic v(xdut.xcore.wr2)={v1p + 0.9*vdd} v(xdut.xcore.w2a)={v1p} v(xdut.xcore.w2b)={v1p + 0.9*vdd}

* DIVIDER IN LONG OPERATION
* Once the comparator clocks, its kick lifts the mean of FB by about 4 mV (3 to 5 mV over the
* corners), and the string bleeds that away with a time constant of about 6 us, so that in long
* operation FB sits 0.9 mV above 0.3 VOUT, the ratio that ngspice gives the string. The
* operating point has no clock, so FB starts 4 mV below that ratio, and the operating point
* puts both strings on straight lines to it.
.ic v(xdut.fb)={0.3*vop + 0.9m - 4m}

* With the cells extracted, whose transistor terminals come in the layout's order, ngspice's
* stepped gmin failed at tt and in one mismatch sample at ss_cold, and the operating point fell
* back to a transient one that drops the presets. Dynamic gmin stepping (gminsteps=1) held the
* presets in all 69 runs of the sign-off (runs cut to 0.1 us). The minimum conductance stays at
* its default: at 1e-10 S it raised the mean output at ss_cold and 5 uA by 32 mV and cut the
* efficiency from 57.5% to 54.9%.
.option itl1=1000 gminsteps=1

* WINDOW
* The run stops at a burst start counted from settle on. With no load it is the second, and the
* window is the first ripple period that the loop starts. Only a burst after at least 1 us of
* skipped cycles counts, from the start of the run for the first one, so that neither the burst
* that the first decision starts (0.41 us into the run at tt, 0.51 us at ss_cold) nor the climb
* of a sample that trips above the preset opens the window. With a load it is the eleventh
* after one skipped cycle, so that the window holds ten periods, over which the mean output and
* the ripple agree with long operation within 1 mV. tstop only bounds a run that never gets
* there, which then fails in the measurement.
.param settle = {iload < 1e-6 ? 0.45u : 1u}
.param starts = {iload < 1e-6 ? 2 : 11}
.param gap = {iload < 1e-6 ? 1u : 100n}
.param stop_count = {starts - 0.5}
.param tstop = {iload < 1e-6 ? 45u : 20u}
Bclkp_copy clkp_copy 0 V = v(xdut.clkp)
Xcounter clkp_copy count burst_counter vdd={vdd} settle={settle} gap={gap}
Bstop_margin stop_margin 0 V = v(count) - stop_count
.include burst_counter.inc
.tran 5n {tstop}

.control
set wr_singlescale
set wr_vecnames
stop when v(stop_margin) > 0
save vdd clk en vref vout count stop_margin i(vvdd) xdut.clkc xdut.clkp xdut.v1 xdut.pa xdut.pb xdut.qa xdut.qb xdut.ra xdut.rb xdut.fb
+ xdut.xcore.f1a xdut.xcore.f1b xdut.xcore.g1a xdut.xcore.g1b xdut.xcore.h1a xdut.xcore.h1b xdut.xcore.wr1
+ xdut.xcore.f2a xdut.xcore.f2b xdut.xcore.g2a xdut.xcore.g2b xdut.xcore.h2a xdut.xcore.h2b xdut.xcore.wr2
+ xdut.xcore.w1a xdut.xcore.w1b xdut.xcore.w2a xdut.xcore.w2b @r.xdut.xdivider.xr1.rend1[i]
+ @q.xdut.xcore.xqp1a1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqp1a2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqp1b1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqp1b2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqpw1a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqpw1b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqph1a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqph1b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqp2a1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqp2a2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqp2b1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqp2b2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqpw2a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqpw2b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqph2a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
+ @q.xdut.xcore.xqph2b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
run
let ivdd = i(vvdd)
let clkp = v(xdut.clkp)
let clkc = v(xdut.clkc)
let v1 = v(xdut.v1)
let pa = v(xdut.pa)
let pb = v(xdut.pb)
let qa = v(xdut.qa)
let qb = v(xdut.qb)
let ra = v(xdut.ra)
let rb = v(xdut.rb)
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
let fb = v(xdut.fb)

* DIVIDER
let idiv = @r.xdut.xdivider.xr1.rend1[i]

* SUBSTRATE
* Each PNP collector is the substrate, so the sum of their collector currents is what the
* vertical transistors take from the pump.
let isub = @q.xdut.xcore.xqp1a1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqp1a2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqp1b1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqp1b2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqpw1a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqpw1b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqph1a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqph1b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqp2a1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqp2a2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqp2b1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqp2b2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqpw2a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqpw2b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqph2a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]
let isub = isub + @q.xdut.xcore.xqph2b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic]

* WELLS
* Each stage ties its p-well and deep n-well to its input inside pump_core, so both read the
* stage input net.
let s1_pw = v(vdd)
let s1_dnw = v(vdd)
let s2_pw = v(xdut.v1)
let s2_dnw = v(xdut.v1)
let vout_preset = 0*v(vout) + vop_preset
wrdata steady.dat clk clkc clkp vout vout_preset count ivdd vdd v1 pa pb qa qb ra rb s1_a s1_b s1_ga s1_gb s1_ha s1_hb s1_wr s1_wa s1_wb
+ s2_a s2_b s2_ga s2_gb s2_ha s2_hb s2_wr s2_wa s2_wb fb vref s1_pw s1_dnw s2_pw s2_dnw isub idiv
.endc
.end
