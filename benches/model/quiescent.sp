Supply of the clock driver, comparator and logic while the loop skips

* SUPPLIES
* Each block has its own source, so that its share can be read.
Vclock_gen vdd_clock 0 {vdd}
Vcomparator vdd_comparator 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* INPUTS
Vclk clk_source 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n)
Rclk clk_source clk 50
Ven en_source 0 PWL(0 0 150n 0 151n {vdd})
Ren en_source en 50
Vref ref_source 0 1.2
Rref ref_source vref 10k

* OUTPUT ABOVE THE TRIP POINT
* The tap sits 20 mV above VREF, so every evaluation says "do not pump". {ratio} comes from the
* divider bench.
Vout vout 0 {(1.2 + 0.02) / ratio}
Xdivider vout fb 0 divider

* REGULATION LOOP
* The blocks are wired as in the top level. CLKP rests low while the loop skips, so the phase
* loads only hold the clock driver's outputs.
Xcomparator vdd_comparator 0 clkc fb vref clear below comparator
Xlogic vdd_logic 0 clk en below clkc clkp ready clear pulse_skip
Xclock vdd_clock 0 clkp pa pb qa qb ra rb clock_gen
Cpa pa 0 4.2p
Cpb pb 0 4.2p
Cqa qa 0 0.2p
Cqb qb 0 0.2p
Cra ra 0 0.2p
Crb rb 0 0.2p
Cw_fb fb 0 6f
Cw_below below 0 5f
Cw_clear clear 0 5f
Cw_clkc clkc 0 5f
Cw_clkp clkp 0 8f
Cready ready 0 5f

* CHARGE INTEGRATORS
* Each supply charge is integrated on 1 pF, so a node reads it in pC. A switch holds every
* integrator at zero for the first 10 ns, whatever the operating point gave.
Vreset reset 0 PWL(0 1 10n 1 11n 0)
.model integrator_reset sw vt=0.5 vh=0.1 ron=1 roff=1e15
Fq_clock_gen 0 q_clock_gen Vclock_gen -1
Cq_clock_gen q_clock_gen 0 1p
Sq_clock_gen q_clock_gen 0 reset 0 integrator_reset
Fq_comparator 0 q_comparator Vcomparator -1
Cq_comparator q_comparator 0 1p
Sq_comparator q_comparator 0 reset 0 integrator_reset
Fq_logic 0 q_logic Vlogic -1
Cq_logic q_logic 0 1p
Sq_logic q_logic 0 reset 0 integrator_reset

.control
save clkp below q_clock_gen q_comparator q_logic
tran 1n 2u

* FIGURES
* Whole clock periods from 0.6 us, after the first evaluation, to the end.
meas tran clkp_skip max v(clkp) from=0.6u to=2u
meas tran below_skip max v(below) from=0.6u to=2u
echo "clkp_skip_v = $&clkp_skip"
echo "below_skip_v = $&below_skip"
foreach name clock_gen comparator logic
  meas tran start_$name find v(q_$name) at=0.6u
  meas tran end_$name find v(q_$name) at=2u
  let current = (end_$name - start_$name) / 1.4
  echo "i_$name = $&current"
end
.endc

.end
