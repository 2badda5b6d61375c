Divider current and ratio at 4.2 V

* OUTPUT RAMP
* The figures are taken 29 us into the hold, five times the slowest settling constant of the
* string (about 5.5 us, from its 2.6 MOhm source resistance at the tap and 2.1 pF).
Vramp drive 0 pwl(0 0 10u 4.2 40u 4.2)
Rsource drive vout 1k

XDUT vout fb 0 divider

* NEXT STAGE
* The comparator loads the tap with its input pair. Its clock rests low, so it holds one
* decision and draws no kickback current that would blur the ratio.
Vsupply vdd 0 {vdd}
Vref vref 0 1.2
Xcomparator vdd 0 0 fb vref 0 below comparator

* TEMPERATURE COEFFICIENT
* ngspice drops the temperature coefficients of res_xhigh_po, whose body resistor is a
* voltage-dependent expression, so every unit reads its 25 C value at any temperature. The
* current is therefore scaled here by the body's coefficients from the kit's model card (tc1
* -1.47e-3/K, tc2 2.7e-6/K2 about 25 C). The two heads of a 0.69 x 198.2 um unit are 184 Ohm
* of its 625 kOhm, so their own coefficients would move the figure by less than 1e-5.
Bbody_scale body_scale 0 V = 1 - 1.47e-3*(temper - 25) + 2.7e-6*(temper - 25)^2

.control
save i(vramp) vout fb body_scale
tran 20n 40u
meas tran current_amps find i(vramp) at=39u
meas tran vout_end find v(vout) at=39u
meas tran fb_end find v(fb) at=39u
meas tran scale find v(body_scale) at=39u
let simulated_ua = -current_amps * 1e6
let current_ua = simulated_ua / scale
let ratio_end = fb_end / vout_end
echo "current_simulated = $&simulated_ua"
echo "resistance_scale = $&scale"
echo "current = $&current_ua"
echo "ratio = $&ratio_end"
.endc

.end
