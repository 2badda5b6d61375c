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

.control
save i(vramp) vout fb
tran 20n 40u
meas tran current_amps find i(vramp) at=39u
meas tran vout_end find v(vout) at=39u
meas tran fb_end find v(fb) at=39u
let current_ua = -current_amps * 1e6
let ratio_end = fb_end / vout_end
echo "current = $&current_ua"
echo "ratio = $&ratio_end"
.endc

.end
