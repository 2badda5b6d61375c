Well rail of stage 1 against the peak of its flying nodes, with the clock driver and the stage as neighbours

.include $ROOT/cells/clock_gen.spice
.include $ROOT/cells/gate_boost.spice
.include $ROOT/cells/pgate_boost.spice
.include $ROOT/cells/pump_stage.spice
.include $ROOT/cells/well_boost.spice

* SUPPLY AND CLOCK
Vsupply vdd 0 {vdd}
Vclock clock 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Rclock clock clkp 50

* CLOCK DRIVER
Xclock vdd 0 clkp pa pb qa qb ra rb clock_gen
Cw_pa pa 0 18f   $ 150 um of met3 at 0.12 fF/um to the capacitor plates
Cw_pb pb 0 18f
Cw_qa qa 0 18f
Cw_qb qb 0 18f
Cw_ra ra 0 18f
Cw_rb rb 0 18f

* STAGE 1
Xstage vdd vdd v1 v1 pa pb ga gb ha hb vdd vdd wr fa fb pump_stage
Xgate vdd qa qb ga gb vdd vdd gate_boost
Xpgate v1 ra rb ha hb wr pgate_boost
Xdut vdd vdd pa pb ga gb wr vdd vdd wa wb well_boost
Cw_ga ga 0 3f   $ 30 um of met1 at 0.09 fF/um from the boost cell to the gate
Cw_gb gb 0 3f

* PARASITIC BIPOLARS
* Every p+ drain in the rail's well injects into the substrate through the kit's vertical PNP,
* as in the pump core.
XQPA1 0 wr fa sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPA2 0 wr fa sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPB1 0 wr fb sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPB2 0 wr fb sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPWA 0 wr wa sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPWB 0 wr wb sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPHA 0 wr ha sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPHB 0 wr hb sky130_fd_pr__pnp_05v5_W0p68L0p68

* STAGE OUTPUT
* The reservoir of the pump core, and stage 2 drawing about twice the 5 uA output.
XCV1 v1 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Iv1 v1 0 10u

* PRESETS
* The stage output starts near where 10 uA leaves it. The flying, gate and well nodes take their
* operating point under it and settle within the first two microseconds. With them preset too,
* the operating point fails every stepping method at tt and ngspice drops every preset.
.ic v(v1)={2*vdd-0.3}
.csparam preset = {2*vdd-0.3}
.option itl1=1000 gminsteps=50

.control
save v(wr) v(fa) v(fb) v(wa) v(wb) v(ha) v(hb) v(v1)
tran 0.1n 3u 0 0.2n

* FIGURES
* The last ten cycles. Each PMOS drain in the well is compared with the rail at every step.
let headroom_fa = v(wr) - v(fa)
let headroom_fb = v(wr) - v(fb)
let headroom_wa = v(wr) - v(wa)
let headroom_wb = v(wr) - v(wb)
let headroom_ha = v(wr) - v(ha)
let headroom_hb = v(wr) - v(hb)
meas tran low_fa min headroom_fa from=2u to=3u
meas tran low_fb min headroom_fb from=2u to=3u
meas tran low_wa min headroom_wa from=2u to=3u
meas tran low_wb min headroom_wb from=2u to=3u
meas tran low_ha min headroom_ha from=2u to=3u
meas tran low_hb min headroom_hb from=2u to=3u
let rail_headroom = low_fa
if low_fb < rail_headroom
  let rail_headroom = low_fb
end
if low_wa < rail_headroom
  let rail_headroom = low_wa
end
if low_wb < rail_headroom
  let rail_headroom = low_wb
end
if low_ha < rail_headroom
  let rail_headroom = low_ha
end
if low_hb < rail_headroom
  let rail_headroom = low_hb
end
meas tran peak_fa max v(fa) from=2u to=3u
meas tran peak_fb max v(fb) from=2u to=3u
meas tran rail_mean avg v(wr) from=2u to=3u
meas tran rail_low min v(wr) from=2u to=3u
meas tran stage_output avg v(v1) from=2u to=3u

* A failed operating point falls back to a transient one and drops the presets, so the rail
* figure is withheld, and the row fails, when V1 did not start where it was set.
meas tran v1_start find v(v1) at=0
let preset_error = abs(v1_start - preset)
echo "preset_error_v = $&preset_error"
if preset_error < 0.1
  echo "rail_headroom_v = $&rail_headroom"
else
  echo "the presets did not hold, so rail_headroom_v is not given"
end
echo "rail_mean_v = $&rail_mean"
echo "rail_low_v = $&rail_low"
echo "peak_fa_v = $&peak_fa"
echo "peak_fb_v = $&peak_fb"
echo "stage_output_v = $&stage_output"
.endc

.end
