agrafe-pump start-up from enable
.include ../cells/agrafe_pump.spice
.include ../cells/pump_core.spice

* SUPPLY AND INPUTS
* EN stays low through the operating point, so the output starts from its disabled DC level.
Vvdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n)
Rclk clk_source clk 50
Ven en_source 0 PWL(0 0 1u 0 1.001u {vdd})
Ren en_source en 50
Vref vref_source 0 1.2
Rref vref_source vref 10k

* MACRO
Xdut vdd 0 clk en vref vout ready agrafe_pump

* LOAD
* The load draws its full current only above 0.2 V. An ideal sink would pull the disabled
* output below ground at the operating point, where nothing in the macro clamps it.
Cload vout 0 40p
Bload vout 0 I={iload * min(1, max(v(vout), 0) / 0.2)}
Cready ready 0 5f

* READY comes at most 5.5 us after EN (ss_cold), so 15 us leaves 6.5 us of settled window
* after the 2 us of settling, a dozen bursts or more at 5 uA.
.tran 5n 15u

.control
set wr_singlescale
set wr_vecnames
save vdd clk en ready vout xdut.clkp xdut.v1 xdut.pa xdut.pb xdut.qa xdut.qb xdut.ra xdut.rb
+ xdut.xcore.f1a xdut.xcore.f1b xdut.xcore.f2a xdut.xcore.f2b
+ xdut.xcore.wr1 xdut.xcore.wr2 xdut.xcore.g1a xdut.xcore.g1b xdut.xcore.g2a xdut.xcore.g2b
+ xdut.xcore.h1a xdut.xcore.h1b xdut.xcore.h2a xdut.xcore.h2b
+ xdut.xcore.w1a xdut.xcore.w1b xdut.xcore.w2a xdut.xcore.w2b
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
let clkp = v(xdut.clkp)
let v1 = v(xdut.v1)
let pa = v(xdut.pa)
let pb = v(xdut.pb)
let qa = v(xdut.qa)
let qb = v(xdut.qb)
let ra = v(xdut.ra)
let rb = v(xdut.rb)
let s1_a = v(xdut.xcore.f1a)
let s1_b = v(xdut.xcore.f1b)
let s1_wr = v(xdut.xcore.wr1)
let s1_ga = v(xdut.xcore.g1a)
let s1_gb = v(xdut.xcore.g1b)
let s1_ha = v(xdut.xcore.h1a)
let s1_hb = v(xdut.xcore.h1b)
let s1_wa = v(xdut.xcore.w1a)
let s1_wb = v(xdut.xcore.w1b)
let s2_a = v(xdut.xcore.f2a)
let s2_b = v(xdut.xcore.f2b)
let s2_wr = v(xdut.xcore.wr2)
let s2_ga = v(xdut.xcore.g2a)
let s2_gb = v(xdut.xcore.g2b)
let s2_ha = v(xdut.xcore.h2a)
let s2_hb = v(xdut.xcore.h2b)
let s2_wa = v(xdut.xcore.w2a)
let s2_wb = v(xdut.xcore.w2b)

* SUBSTRATE
* Each PNP collector is the substrate, as in the steady bench.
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
wrdata startup.dat clk clkp en ready vout vdd v1 pa pb qa qb ra rb s1_a s1_b s1_wr s1_ga s1_gb s1_ha s1_hb s1_wa s1_wb
+ s2_a s2_b s2_wr s2_ga s2_gb s2_ha s2_hb s2_wa s2_wb isub
.endc
.end
