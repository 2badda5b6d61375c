Clock driver edge order and supply charge with the pump core as load

.include $ROOT/cells/pump_core.spice
.csparam supply={vdd}

* SUPPLIES
* The driver has its own source, so that its charge excludes the pump input current.
Vclock vdd_clock 0 {vdd}
Vpump vdd 0 {vdd}

* CLOCK SOURCE
Vin clock_in 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
Xsource clock_in 0 0 vdd vdd clkp sky130_fd_sc_hd__buf_2
Cw_clkp clkp 0 8f $ 80 um of met1 at 0.1 fF/um

* DRIVER AND PUMP
Xdut vdd_clock 0 clkp pa pb qa qb ra rb clock_gen
Xcore vdd v1 vout pa pb qa qb ra rb vdd vdd v1 v1 vdd vdd v1 v1 vout vout v1 v1 pump_core

* WIRING BETWEEN BLOCKS
Cw_pa pa 0 18f $ 150 um of met3 at 0.12 fF/um to the capacitor plates
Cw_pb pb 0 18f
Cw_qa qa 0 18f
Cw_qb qb 0 18f
Cw_ra ra 0 18f
Cw_rb rb 0 18f
Cw_v1 v1 0 12f $ 100 um of met3 between the stages

* OUTPUT LOAD
Cload vout 0 40p
Iload vout 0 5u
.ic v(v1)=2.95 v(vout)=4.0 v(xcore.wr1)={1.9*vdd} v(xcore.wr2)={2.95+0.9*vdd}

.control
save v(clkp) v(pa) v(pb) v(qa) v(qb) v(ra) v(rb) i(Vclock)
tran 10p 300n
let lo = 0.1*supply
let hi = 0.9*supply
let mid = 0.5*supply

* RISING SEQUENCE
* RA must be high when PA starts to fall and RB when PB does.
* Edge 1 has no phase before it in its own sequence, so it reports the phase that
* must still be at rest, PB for QB falling and PA for QA falling.
* Each falling phase dips briefly when the other main phase falls, as the delivering
* node pulls on its plate, so the falling sequence is searched only after the rising
* one has settled.
meas tran t_clock_rise when v(clkp)=$&mid rise=1 td=200n
meas tran level_qb_fall find v(pb) when v(qb)=$&hi fall=1 td=200n
meas tran level_pb_rise find v(qb) when v(pb)=$&lo rise=1 td=200n
meas tran level_pa_fall find v(pb) when v(pa)=$&hi fall=1 td=200n
meas tran level_ra_at_pa find v(ra) when v(pa)=$&hi fall=1 td=200n
meas tran level_qa_rise find v(pa) when v(qa)=$&lo rise=1 td=200n
meas tran t_qa_done when v(qa)=$&hi rise=1 td=200n
meas tran t_rb_done when v(rb)=$&lo fall=1 td=200n

* FALLING SEQUENCE
meas tran t_clock_fall when v(clkp)=$&mid fall=1 td=250n
meas tran level_qa_fall find v(pa) when v(qa)=$&hi fall=1 td=250n
meas tran level_pa_rise find v(qa) when v(pa)=$&lo rise=1 td=250n
meas tran level_pb_fall find v(pa) when v(pb)=$&hi fall=1 td=250n
meas tran level_rb_at_pb find v(rb) when v(pb)=$&hi fall=1 td=250n
meas tran level_qb_rise find v(pb) when v(qb)=$&lo rise=1 td=250n
meas tran t_qb_done when v(qb)=$&hi rise=1 td=250n
meas tran t_ra_done when v(ra)=$&lo fall=1 td=250n

* SUPPLY CHARGE
meas tran charge integ i(Vclock) from=200n to=300n

* FIGURES
let prev_at_qb_fall = level_qb_fall/supply
let prev_at_pb_rise = level_pb_rise/supply
let prev_at_pa_fall = level_pa_fall/supply
let prev_at_qa_rise = level_qa_rise/supply
let prev_at_qa_fall = level_qa_fall/supply
let prev_at_pa_rise = level_pa_rise/supply
let prev_at_pb_fall = level_pb_fall/supply
let prev_at_qb_rise = level_qb_rise/supply
let ra_at_pa_fall = level_ra_at_pa/supply
let rb_at_pb_fall = level_rb_at_pb/supply
let worst_low_rise = max(max(prev_at_qb_fall, prev_at_pb_rise), prev_at_qa_rise)
let worst_low_fall = max(max(prev_at_qa_fall, prev_at_pa_rise), prev_at_qb_rise)
let prev_worst_low_pct = 100*max(worst_low_rise, worst_low_fall)
let prev_worst_high_pct = 100*min(min(prev_at_pa_fall, prev_at_pb_fall), min(ra_at_pa_fall, rb_at_pb_fall))
let seq_rise_ns = 1e9*(max(t_qa_done, t_rb_done) - t_clock_rise)
let seq_fall_ns = 1e9*(max(t_qb_done, t_ra_done) - t_clock_fall)
let qclk_pc = -1e12*charge
echo "prev_at_qb_fall = $&prev_at_qb_fall"
echo "prev_at_pb_rise = $&prev_at_pb_rise"
echo "prev_at_pa_fall = $&prev_at_pa_fall"
echo "prev_at_qa_rise = $&prev_at_qa_rise"
echo "prev_at_qa_fall = $&prev_at_qa_fall"
echo "prev_at_pa_rise = $&prev_at_pa_rise"
echo "prev_at_pb_fall = $&prev_at_pb_fall"
echo "prev_at_qb_rise = $&prev_at_qb_rise"
echo "ra_at_pa_fall = $&ra_at_pa_fall"
echo "rb_at_pb_fall = $&rb_at_pb_fall"
echo "prev_worst_low_pct = $&prev_worst_low_pct"
echo "prev_worst_high_pct = $&prev_worst_high_pct"
echo "seq_rise_ns = $&seq_rise_ns"
echo "seq_fall_ns = $&seq_fall_ns"
echo "qclk_pc = $&qclk_pc"
.endc

.end
