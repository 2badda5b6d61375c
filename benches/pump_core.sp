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
* Outputs and V1 start near their settled levels, because 40 pF on 50 kOhm settles in 2 us.
* The flying, gate and well nodes take their operating point under them. With those nodes
* preset too, the operating point fails every stepping method at tt and ss_cold, and ngspice
* falls back to a transient one that drops every preset.
.param out0 = {2.985*vdd} out1 = {out0-1u*48k} out5 = {out0-5u*48k} outh = 4.0
.param mid0 = {(out0+vdd)/2} mid1 = {(out1+vdd)/2} mid5 = {(out5+vdd)/2} midh = {(outh+vdd)/2}

.ic v(vout0)={out0} v(xtiny.v1)={mid0}

.ic v(vout1)={out1} v(xlight.v1)={mid1}

.ic v(vout5)={out5} v(xfull.v1)={mid5}

.ic v(vheld)={outh} v(xheld.v1)={midh}

* Gear integration, because trapezoidal ringing on the supply probes flips sign every step. The
* four copies' operating point fails every stepping method at ss_cold with the default gmin, and
* ngspice then falls back to a transient one that drops the presets. With gmin at 1e-10 it
* converges at every corner, and at tt it moves Voc by 4 mV and the input charge by 1.4%.
.csparam preset = {outh}
.option method=gear itl1=1000 gminsteps=50 gmin=1e-10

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
