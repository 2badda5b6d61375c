Comparator trip point through the divider, with CLKC through the cells of pulse_skip

* SUPPLY AND CLOCK
* CLKC comes through the three cells that make it in pulse_skip, with the clock gate held open,
* so that its edges kick the inputs as in the macro.
Vsupply vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n)
Rclk clk_source clk 50
Xclock_buffer clk 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
Xclock_gate clk_buffered vdd 0 0 vdd vdd clkc_gated sky130_fd_sc_hd__and2_0
Xclock_driver clkc_gated 0 0 vdd vdd clkc sky130_fd_sc_hd__clkbuf_4
Cw_clkc clkc 0 5f

* REFERENCE
Vref ref_source 0 1.2
Rref ref_source vref 10k

* OUTPUT THROUGH THE DIVIDER
* The tap starts 15 mV under VREF, ramps 30 mV up in 1 us (3 mV a clock), holds, and ramps
* back down. {ratio} comes from the divider bench, so the ramp stays on VREF whatever the tap.
.param vout_low = {(1.2 - 0.015) / ratio} vout_high = {(1.2 + 0.015) / ratio}
Vout vout 0 PWL(0 {vout_low} 0.3u {vout_low} 1.3u {vout_high} 1.5u {vout_high} 2.5u {vout_low} 2.6u {vout_low})
Xdivider vout fb 0 divider
Cw_fb fb 0 6f

* UNLOADED TWIN
* The trip point is read on a second divider that sees no kickback, as in the comparator bench.
* It carries the input gate and the wire of the comparator, so that it lags the ramp as the
* loaded tap does.
Xtwin vout tap 0 divider
XMtwin 0 tap 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_tap tap 0 6f

* DEVICE AND NEXT STAGE
* BELOW drives the and2_0 of the pump clock gate in pulse_skip.
Xdut vdd 0 clkc fb vref 0 below comparator
Xnext below vdd 0 0 vdd vdd below_gated sky130_fd_sc_hd__and2_0
Cw_below below 0 5f
.ic v(below)={vdd}

* The StrongARM regenerates from a few mV within 0.3 ns, so the tolerance is tightened as in
* the comparator bench.
.option reltol=1e-4
.csparam supply={vdd}

.control
save below tap
tran 0.5n 2.6u
let mid = 0.5*supply
meas tran t_trip_up when v(below)=$&mid fall=1 td=0.3u
meas tran t_trip_down when v(below)=$&mid rise=1 td=1.5u
meas tran tap_up find v(tap) at=$&t_trip_up
meas tran tap_down find v(tap) at=$&t_trip_down
let offset_up = tap_up - 1.2
let offset_down = tap_down - 1.2
let trip_offset_mv = 500*(offset_up + offset_down)
let hysteresis_mv = 1000*(offset_up - offset_down)
echo "trip_offset_mv = $&trip_offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
