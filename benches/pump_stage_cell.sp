pump_stage output resistance as stage 1, with its boost cells and clock driver
.include $ROOT/cells/pump_stage.spice
.include $ROOT/cells/gate_boost.spice
.include $ROOT/cells/pgate_boost.spice
.include $ROOT/cells/well_boost.spice
.include $ROOT/cells/clock_gen.spice

* DRIVEN STAGE
* Stage 1 of the core, from VDD into a V1 that holds its own 2 pF reservoir, with the kit's
* vertical PNP and NPN at its drains as in the core.
.subckt driven_stage VDD CLKP V1
Xstage VDD VDD V1 V1 PA PB GA GB HA HB VDD VDD WR FA FB pump_stage
Xgate VDD QA QB GA GB VDD VDD gate_boost
Xpgate V1 RA RB HA HB WR pgate_boost
Xwell VDD VDD PA PB GA GB WR VDD VDD WA WB well_boost
Xclock VDD 0 CLKP PA PB QA QB RA RB clock_gen
XCV1 V1 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ reservoir, as in the core
Cw_PA PA 0 18f
Cw_PB PB 0 18f
Cw_QA QA 0 18f
Cw_QB QB 0 18f
Cw_RA RA 0 18f
Cw_RB RB 0 18f
XQPA1 0 WR FA sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPA2 0 WR FA sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPB1 0 WR FB sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPB2 0 WR FB sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPWA 0 WR WA sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPWB 0 WR WB sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPHA 0 WR HA sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPHB 0 WR HB sky130_fd_pr__pnp_05v5_W0p68L0p68
XQNA1 VDD VDD FA 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNA2 VDD VDD FA 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNB1 VDD VDD FB 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNB2 VDD VDD FB 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNWA VDD VDD WA 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNWB VDD VDD WB 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNGA VDD VDD GA 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNGB VDD VDD GB 0 sky130_fd_pr__npn_05v5_W1p00L1p00
.ends driven_stage

* CLOCK
Vclock clock 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Rclock clock clkp 50

* LOADED COPIES
Vsupply vdd 0 {vdd}
Xlight vdd clkp v1light driven_stage
Iload1 v1light 0 1u
Xfull vdd clkp v1full driven_stage
Iload5 v1full 0 5u

* PRESETS
* The flying, gate and well nodes start in the rest state that CLKP low leaves (PA and QB
* high), and V1 near its settled level. The operating point still falls back to a transient
* one, which drops the presets (V1 starts near -1.3 V at tt and settles within 0.5 us), so the
* figure is given only when V1 has settled.
* The run must not start from the presets alone (uic). The phases then start at 0 V while GB
* is preset for QB high, and at ss_cold the gate_boost stayed stuck with GB above 3.3 V.
.param light = {2*vdd - 1u*30k} full = {2*vdd - 5u*30k}
.ic v(v1light)={light} v(xlight.fa)={light} v(xlight.fb)={vdd} v(xlight.ga)={vdd} v(xlight.gb)={2*vdd} v(xlight.wr)={1.9*vdd}
.ic v(v1full)={full} v(xfull.fa)={full} v(xfull.fb)={vdd} v(xfull.ga)={vdd} v(xfull.gb)={2*vdd} v(xfull.wr)={1.9*vdd}

.option itl1=1000 gminsteps=50

.control
save v1light v1full
tran 0.1n 3u 0 0.2n

* FIGURES
* Whole clock periods at the end of the run
meas tran v1_light avg v(v1light) from=1u to=3u
meas tran v1_full avg v(v1full) from=1u to=3u
meas tran v1_early avg v(v1full) from=1u to=2u
meas tran v1_late avg v(v1full) from=2u to=3u
let rout_kohm = (v1_light - v1_full) / 4e-6 / 1e3
let drift_mv = abs(v1_late - v1_early) * 1e3
echo "v1_light = $&v1_light"
echo "drift_mv = $&drift_mv"
if drift_mv < 1
  echo "rout_kohm = $&rout_kohm"
else
  echo "V1 had not settled, so rout_kohm is not given"
end
.endc

.end
