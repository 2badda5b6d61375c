Pump core charge per cycle with the output held at two levels, pumping every cycle

.include $ROOT/cells/pump_core.spice

* DRIVEN CORE
* The clock driver has its own supply pin, so that the core's and the driver's charge can be
* read apart. Wire loads on the phases and on V1 are those of the top level.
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

* HELD OUTPUTS
* A source behind 1 kOhm holds each output near one end of the regulation window and takes
* whatever the pump delivers. 40 pF on a 50 kOhm output would need 10 us to settle under a
* current load.
.param vlow = 3.8 vhigh = 4.2

Vcore_low core_low 0 {vdd}
Vdrive_low drive_low 0 {vdd}
Xlow core_low drive_low clkp out_low driven_core
Cload_low out_low 0 40p
Rhold_low out_low hold_low 1k
Vhold_low hold_low 0 {vlow}

Vcore_high core_high 0 {vdd}
Vdrive_high drive_high 0 {vdd}
Xhigh core_high drive_high clkp out_high driven_core
Cload_high out_high 0 40p
Rhold_high out_high hold_high 1k
Vhold_high hold_high 0 {vhigh}

* Only the outputs and V1 are preset, as in the reversion bench.
.ic v(out_low)={vlow} v(xlow.v1)={(vlow+vdd)/2}
.ic v(out_high)={vhigh} v(xhigh.v1)={(vhigh+vdd)/2}

* CHARGE INTEGRATORS
* Each source current is integrated on 1 pF, so a node reads the charge in pC. A switch holds
* every integrator at zero for the first 10 ns, whatever the operating point gave. The
* simulator integrates these with the same method as the circuit, which keeps the charge
* balance exact where a trapezoidal sum of the sampled currents is 9% off at 5 ns steps.
Vreset reset 0 PWL(0 1 10n 1 11n 0)
.model integrator_reset sw vt=0.5 vh=0.1 ron=1 roff=1e15
Fq_core_low 0 q_core_low Vcore_low -1
Cq_core_low q_core_low 0 1p
Sq_core_low q_core_low 0 reset 0 integrator_reset
Fq_drive_low 0 q_drive_low Vdrive_low -1
Cq_drive_low q_drive_low 0 1p
Sq_drive_low q_drive_low 0 reset 0 integrator_reset
Fq_out_low 0 q_out_low Vhold_low 1
Cq_out_low q_out_low 0 1p
Sq_out_low q_out_low 0 reset 0 integrator_reset
Fq_core_high 0 q_core_high Vcore_high -1
Cq_core_high q_core_high 0 1p
Sq_core_high q_core_high 0 reset 0 integrator_reset
Fq_drive_high 0 q_drive_high Vdrive_high -1
Cq_drive_high q_drive_high 0 1p
Sq_drive_high q_drive_high 0 reset 0 integrator_reset
Fq_out_high 0 q_out_high Vhold_high 1
Cq_out_high q_out_high 0 1p
Sq_out_high q_out_high 0 reset 0 integrator_reset

.option itl1=1000 gminsteps=50

.control
save out_low out_high q_core_low q_drive_low q_out_low q_core_high q_drive_high q_out_high
tran 1n 2u

* FIGURES
* Whole clock periods from 0.6 us, once the gate and well nodes have settled. The two halves
* of the window are printed as well, so that a run still settling can be refused.
meas tran vout_low avg v(out_low) from=0.6u to=2u
meas tran vout_high avg v(out_high) from=0.6u to=2u
echo "vout_low = $&vout_low"
echo "vout_high = $&vout_high"
foreach name core_low drive_low out_low core_high drive_high out_high
  meas tran start_$name find v(q_$name) at=0.6u
  meas tran middle_$name find v(q_$name) at=1.3u
  meas tran end_$name find v(q_$name) at=2u
  let per_cycle = (end_$name - start_$name) / 14
  let early = (middle_$name - start_$name) / 7
  let late = (end_$name - middle_$name) / 7
  echo "q_$name = $&per_cycle"
  echo "early_$name = $&early"
  echo "late_$name = $&late"
end
.endc

.end
