Boosted input-switch gates of both stages, pumping every cycle with the output held at 4.0 V

.include $ROOT/cells/pump_core.spice
.include $ROOT/cells/pump_stage.spice
.include $ROOT/cells/pgate_boost.spice
.include $ROOT/cells/well_boost.spice
.include $ROOT/cells/clock_gen.spice
.csparam supply={vdd}

* CLOCK DRIVER AND PUMP
Vsupply vdd 0 {vdd}
Vclock clock 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Rclock clock clkp 50
Xclock vdd 0 clkp pa pb qa qb ra rb clock_gen
Xcore vdd v1 vout pa pb qa qb ra rb vdd vdd v1 v1 vdd vdd v1 v1 vout vout v1 v1 pump_core

* WIRING BETWEEN BLOCKS
Cw_pa pa 0 18f   $ 150 um of met3 at 0.12 fF/um to the capacitor plates
Cw_pb pb 0 18f
Cw_qa qa 0 18f
Cw_qb qb 0 18f
Cw_ra ra 0 18f
Cw_rb rb 0 18f
Cw_v1 v1 0 12f   $ 100 um of met3 between the stages

* HELD OUTPUT
* A 4.0 V source through 1 kOhm stands for the regulated output, so the levels do not rest on
* the presets, which the operating point drops at tt. V1 and the well rails settle within the
* first microsecond from either start.
Vhold held 0 4.0
Rhold held vout 1k
Cload vout 0 40p

* PRESETS
* The stage nodes start in the rest state that CLKP low leaves, the well rails a little under
* the flying-node peaks.
.param outh = 4.0 midh = {(outh + vdd)/2}
.ic v(vout)={outh} v(v1)={midh}
.ic v(xcore.f1a)={midh} v(xcore.f1b)={vdd} v(xcore.g1a)={vdd} v(xcore.g1b)={2*vdd}
.ic v(xcore.f2a)={midh} v(xcore.f2b)={outh} v(xcore.g2a)={midh+vdd} v(xcore.g2b)={midh}
.ic v(xcore.wr1)={1.9*vdd} v(xcore.wr2)={midh+0.9*vdd}

.control
save vdd v1 clkp xcore.g1a xcore.g1b xcore.g2a xcore.g2b
tran 0.1n 2u 0 0.5n
let mid = 0.5*supply
let g1a_over = v(xcore.g1a) - v(vdd)
let g1b_over = v(xcore.g1b) - v(vdd)
let g2a_over = v(xcore.g2a) - v(v1)
let g2b_over = v(xcore.g2b) - v(v1)

* BOOSTED LEVEL
* Each gate is read against its stage input as CLKP moves, at the end of the window in which
* its switch recharges the flying node and before the clock driver takes its phase down. G2A
* and G2B take the other phases.
meas tran boost_s1a find g1a_over when v(clkp)=$&mid fall=1 td=1.8u
meas tran boost_s1b find g1b_over when v(clkp)=$&mid rise=1 td=1.8u
meas tran boost_s2a find g2a_over when v(clkp)=$&mid rise=1 td=1.8u
meas tran boost_s2b find g2b_over when v(clkp)=$&mid fall=1 td=1.8u

* RESET LEVEL
* At the same instants the other gate of each pair is held on its stage input.
meas tran reset_s1a find g1a_over when v(clkp)=$&mid rise=1 td=1.8u
meas tran reset_s1b find g1b_over when v(clkp)=$&mid fall=1 td=1.8u
meas tran reset_s2a find g2a_over when v(clkp)=$&mid fall=1 td=1.8u
meas tran reset_s2b find g2b_over when v(clkp)=$&mid rise=1 td=1.8u

* FIGURES
let boost_low = min(boost_s1a, boost_s1b)
let boost_low = min(boost_low, boost_s2a)
let boost_low = min(boost_low, boost_s2b)
let reset_high = max(abs(reset_s1a), abs(reset_s1b))
let reset_high = max(reset_high, abs(reset_s2a))
let reset_high = max(reset_high, abs(reset_s2b))
echo "boost_min = $&boost_low"
let reset_mv = reset_high*1e3
echo "reset_offset_mv = $&reset_mv"
.endc

.end
