Pump core open-circuit voltage, output resistance, input charge and lift per cycle

.include $ROOT/cells/pump_core.spice

* DRIVEN CORE
* The clock driver has its own supply pin so that its share of the input charge can be read.
* Wire loads on the phases and on V1 are those of the top level.
.subckt driven_core VDD VDRIVE CLKP VOUT
Xcore VDD V1 VOUT PA PB QA QB RA RB VDD VDD V1 V1 VDD VDD V1 V1 VOUT VOUT V1 V1 pump_core
Xclock VDRIVE 0 CLKP PA PB QA QB RA RB clock_gen
Cw_PA PA 0 18f
Cw_PB PB 0 18f
Cw_QA QA 0 18f
Cw_QB QB 0 18f
Cw_RA RA 0 18f
Cw_RB RB 0 18f
Cw_V1 V1 0 12f
.ends driven_core

* CLOCK
Vclock clock 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Rclock clock clkp 50

* LOADED COPIES
* One copy for each load, so that a single transient gives every figure.
Vsupply vdd 0 {vdd}
Xtiny vdd vdd clkp vout0 driven_core
Cload0 vout0 0 40p
Iload0 vout0 0 10n

Xlight vdd vdd clkp vout1 driven_core
Cload1 vout1 0 40p
Iload1 vout1 0 1u

Vcore5 core5 0 {vdd}
Vdrive5 drive5 0 {vdd}
Xfull core5 drive5 clkp vout5 driven_core
Cload5 vout5 0 40p
Iload5 vout5 0 5u

* HELD COPY
* 4 nF keeps this output near 4.0 V while it pumps every cycle, so its rise over ten
* cycles gives the charge of one pump cycle in regulation.
Xheld vdd vdd clkp vheld driven_core
Cheld vheld 0 4n

* PRESETS
* Outputs start near their settled levels, because 40 pF on 50 kOhm settles in 2 us. The
* flying and gate nodes start in the rest state that CLKP low leaves (PA and QB high), and the
* well rails a little under the flying-node peaks.
.param out0 = {2.985*vdd} out1 = {out0-1u*48k} out5 = {out0-5u*48k} outh = 4.0
.param mid0 = {(out0+vdd)/2} mid1 = {(out1+vdd)/2} mid5 = {(out5+vdd)/2} midh = {(outh+vdd)/2}

.ic v(vout0)={out0} v(xtiny.v1)={mid0}
.ic v(xtiny.xcore.f1a)={mid0} v(xtiny.xcore.f1b)={vdd} v(xtiny.xcore.g1a)={vdd} v(xtiny.xcore.g1b)={2*vdd}
.ic v(xtiny.xcore.f2a)={mid0} v(xtiny.xcore.f2b)={out0} v(xtiny.xcore.g2a)={mid0+vdd} v(xtiny.xcore.g2b)={mid0}
.ic v(xtiny.xcore.wr1)={1.9*vdd} v(xtiny.xcore.wr2)={mid0+0.9*vdd}

.ic v(vout1)={out1} v(xlight.v1)={mid1}
.ic v(xlight.xcore.f1a)={mid1} v(xlight.xcore.f1b)={vdd} v(xlight.xcore.g1a)={vdd} v(xlight.xcore.g1b)={2*vdd}
.ic v(xlight.xcore.f2a)={mid1} v(xlight.xcore.f2b)={out1} v(xlight.xcore.g2a)={mid1+vdd} v(xlight.xcore.g2b)={mid1}
.ic v(xlight.xcore.wr1)={1.9*vdd} v(xlight.xcore.wr2)={mid1+0.9*vdd}

.ic v(vout5)={out5} v(xfull.v1)={mid5}
.ic v(xfull.xcore.f1a)={mid5} v(xfull.xcore.f1b)={vdd} v(xfull.xcore.g1a)={vdd} v(xfull.xcore.g1b)={2*vdd}
.ic v(xfull.xcore.f2a)={mid5} v(xfull.xcore.f2b)={out5} v(xfull.xcore.g2a)={mid5+vdd} v(xfull.xcore.g2b)={mid5}
.ic v(xfull.xcore.wr1)={1.9*vdd} v(xfull.xcore.wr2)={mid5+0.9*vdd}

.ic v(vheld)={outh} v(xheld.v1)={midh}
.ic v(xheld.xcore.f1a)={midh} v(xheld.xcore.f1b)={vdd} v(xheld.xcore.g1a)={vdd} v(xheld.xcore.g1b)={2*vdd}
.ic v(xheld.xcore.f2a)={midh} v(xheld.xcore.f2b)={outh} v(xheld.xcore.g2a)={midh+vdd} v(xheld.xcore.g2b)={midh}
.ic v(xheld.xcore.wr1)={1.9*vdd} v(xheld.xcore.wr2)={midh+0.9*vdd}

* Gear integration, because trapezoidal ringing on the supply probes flips sign every step. More
* iterations and gmin steps keep the operating point from falling back to a transient one, which
* drops the presets.
.csparam preset = {outh}
.option method=gear itl1=1000 gminsteps=50

.control
save vout0 vout1 vout5 vheld i(vcore5) i(vdrive5)
tran 0.1n 6u 0 0.2n

* FIGURES
* Windows are whole clock periods at the end of the run.
meas tran vout_tiny avg v(vout0) from=4u to=6u
meas tran vout_light avg v(vout1) from=4u to=6u
meas tran vout_full avg v(vout5) from=4u to=6u
meas tran qcore integ i(vcore5) from=4u to=6u
meas tran qdrive integ i(vdrive5) from=4u to=6u
meas tran vheld_start find v(vheld) at=1u
meas tran vheld_end find v(vheld) at=2u
let rout_kohm = (vout_light - vout_full) / 4e-6 / 1e3
let qin_pc = -(qcore + qdrive) / 20 * 1e12
let qdrive_pc = -qdrive / 20 * 1e12
let cycle_lift_mv = (vheld_end - vheld_start) * 4e-9 / 40e-12 / 10 * 1e3
echo "voc = $&vout_tiny"
echo "rout_kohm = $&rout_kohm"
echo "qin_pc = $&qin_pc"
echo "qdrive_pc = $&qdrive_pc"
echo "vout_5ua = $&vout_full"
meas tran vheld_zero find v(vheld) at=0
let preset_error = abs(vheld_zero - preset)
echo "preset_error_v = $&preset_error"
if preset_error < 0.1
  echo "cycle_lift_mv = $&cycle_lift_mv"
else
  echo "the presets did not hold, so cycle_lift_mv is not given"
end
.endc

.end
