Comparator trip point, hysteresis, decision time, kickback and supply current

.csparam supply={vdd}

* SUPPLIES
* The comparator has its own source, so that its current excludes the clock buffer.
Vcomp vdd_comp 0 {vdd}
Vlogic vdd 0 {vdd}

* CLOCK
* CLKC starts high, so that the latch begins in reset.
Vin clock_in 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
Xclock clock_in 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_1
Cw_clkc clkc 0 5f $ 50 um of met1 at 0.1 fF/um

* REFERENCE
Vref ref 0 1.2
Rref ref inn 10k

* OUTPUT RAMP THROUGH THE DIVIDER
* The tap sweeps 20 mV either side of 1.2 V at 67 uV a clock period, which sets the
* resolution of the trip point.
Vout vout 0 pwl(0 3.9333 1u 3.9333 7u 4.0667 8u 4.0667 14u 3.9333 15u 3.9333)
Xdivider vout inp 0 divider
Cw_inp inp 0 6f $ 60 um of met1 at 0.1 fF/um

* UNLOADED TWIN
* The trip point is read on a second divider that sees no kickback, against the reference
* source. The kicked tap sits a few mV off its DC value in the reset phase, because the string
* pulls it back during every evaluation. The twin carries the input gate and the wire of the
* comparator, so that it lags the ramp as the loaded tap does.
Xtwin vout tap 0 divider
XMtwin 0 tap 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_tap tap 0 6f $ as on the loaded tap

* DEVICE AND NEXT STAGE
Xdut vdd_comp 0 clkc inp inn 0 below comparator
Xnext below 0 0 vdd vdd below_b sky130_fd_sc_hd__inv_1
Cw_below below 0 5f $ 50 um of met1 at 0.1 fF/um
.ic v(below)={vdd}

* The decision regenerates from a few mV within 0.3 ns. At the default tolerance the 0.5 ns
* steps let it settle the wrong way at ff_hot, so the tolerance is tightened.
.option reltol=1e-4

.control
save v(clkc) v(inp) v(tap) v(below) i(Vcomp)
tran 0.5n 15u
let mid = 0.5*supply

* TRIP POINT
meas tran t_trip_up when v(below)=$&mid fall=1 td=1u
meas tran t_trip_down when v(below)=$&mid rise=1 td=8u
meas tran tap_up find v(tap) at=$&t_trip_up
meas tran tap_down find v(tap) at=$&t_trip_down

* DECISION TIME
let t_from_up = t_trip_up - 100n
let t_from_down = t_trip_down - 100n
meas tran t_edge_up when v(clkc)=$&mid fall=last from=$&t_from_up to=$&t_trip_up
meas tran t_edge_down when v(clkc)=$&mid fall=last from=$&t_from_down to=$&t_trip_down

* KICKBACK
* Both edges are taken once with BELOW high and once with it low.
meas tran base_fall_high find v(inp) at=549n
meas tran max_fall_high max v(inp) from=549n to=580n
meas tran min_fall_high min v(inp) from=549n to=580n
meas tran base_rise_high find v(inp) at=599n
meas tran max_rise_high max v(inp) from=599n to=630n
meas tran min_rise_high min v(inp) from=599n to=630n
meas tran base_fall_low find v(inp) at=7549n
meas tran max_fall_low max v(inp) from=7549n to=7580n
meas tran min_fall_low min v(inp) from=7549n to=7580n
meas tran base_rise_low find v(inp) at=7599n
meas tran max_rise_low max v(inp) from=7599n to=7630n
meas tran min_rise_low min v(inp) from=7599n to=7630n

* SUPPLY CURRENT
meas tran charge integ i(Vcomp) from=1u to=15u

* FIGURES
let offset_up = tap_up - 1.2
let offset_down = tap_down - 1.2
let trip_offset_mv = 500*(offset_up + offset_down)
let hysteresis_mv = 1000*(offset_up - offset_down)
let t_decide_ns = 1e9*max(t_trip_up - t_edge_up, t_trip_down - t_edge_down)
let kick_fall_high = max(max_fall_high - base_fall_high, base_fall_high - min_fall_high)
let kick_rise_high = max(max_rise_high - base_rise_high, base_rise_high - min_rise_high)
let kick_fall_low = max(max_fall_low - base_fall_low, base_fall_low - min_fall_low)
let kick_rise_low = max(max_rise_low - base_rise_low, base_rise_low - min_rise_low)
let kickback_mv = 1000*max(max(kick_fall_high, kick_rise_high), max(kick_fall_low, kick_rise_low))
let i_avg_ua = -1e6*charge/14u
echo "trip_offset_mv = $&trip_offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "t_decide_ns = $&t_decide_ns"
echo "kickback_mv = $&kickback_mv"
echo "i_avg_ua = $&i_avg_ua"
.endc

.end
