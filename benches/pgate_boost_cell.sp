Output-switch gates of both stages below their stage outputs, pumping every cycle with the output held at 4.0 V

.include $ROOT/cells/pump_core.spice
.include $ROOT/cells/pump_stage.spice
.include $ROOT/cells/gate_boost.spice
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
save v1 vout clkp xcore.h1a xcore.h1b xcore.h2a xcore.h2b
tran 0.1n 2u 0 0.5n
let mid = 0.5*supply
let h1a_under = v(v1) - v(xcore.h1a)
let h1b_under = v(v1) - v(xcore.h1b)
let h2a_under = v(vout) - v(xcore.h2a)
let h2b_under = v(vout) - v(xcore.h2b)

* GATE DEPTH
* Each gate is read against its stage output as CLKP moves, at the end of the window in which
* its switch delivers and before the clock driver lifts its phase. H2A and H2B take the
* other phases.
meas tran depth_s1a find h1a_under when v(clkp)=$&mid rise=1 td=1.8u
meas tran depth_s1b find h1b_under when v(clkp)=$&mid fall=1 td=1.8u
meas tran depth_s2a find h2a_under when v(clkp)=$&mid fall=1 td=1.8u
meas tran depth_s2b find h2b_under when v(clkp)=$&mid rise=1 td=1.8u

* RESET LEVEL
* At the same instants the other gate of each pair is held on its stage output.
meas tran reset_s1a find h1a_under when v(clkp)=$&mid fall=1 td=1.8u
meas tran reset_s1b find h1b_under when v(clkp)=$&mid rise=1 td=1.8u
meas tran reset_s2a find h2a_under when v(clkp)=$&mid rise=1 td=1.8u
meas tran reset_s2b find h2b_under when v(clkp)=$&mid fall=1 td=1.8u

* FIGURES
let depth_low = min(depth_s1a, depth_s1b)
let depth_low = min(depth_low, depth_s2a)
let depth_low = min(depth_low, depth_s2b)
let reset_high = max(abs(reset_s1a), abs(reset_s1b))
let reset_high = max(reset_high, abs(reset_s2a))
let reset_high = max(reset_high, abs(reset_s2b))
let reset_mv = reset_high*1e3
echo "depth_min = $&depth_low"
echo "reset_offset_mv = $&reset_mv"
.endc

.end
