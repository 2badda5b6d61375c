Reverse charge through the main switches, pumping every cycle at 5 uA

.include $ROOT/cells/pump_core.spice

* SUPPLY AND CLOCK
Vsupply vdd 0 {vdd}
Vclock clock 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Rclock clock clkp 50
Xclock vdd 0 clkp pa pb qa qb ra rb clock_gen

* PUMP CORE
* Wells, gate boosts, PMOS gate boosts, the V1 reservoir and the parasitic bipolars sit on the
* core's VDD, V1 and VOUT ports, so they fall inside the terminal probes and outside the switch
* probes. The well-rail doublers draw from the stage inputs through probes of their own.
Xcore in1 in2 out2 pa pb qa qb ra rb s1ina s1inb s1outa s1outb s1wina s1winb s2ina s2inb s2outa s2outb s2wina s2winb
+ pump_core

* SWITCH PROBES
* Each probe reads positive for forward current: from the stage input into
* the flying node for an NMOS, from the flying node to the stage output for a PMOS.
Vs1ina in1 s1ina 0
Vs1inb in1 s1inb 0
Vs1outa s1outa out1 0
Vs1outb s1outb out1 0
Vs2ina in2 s2ina 0
Vs2inb in2 s2inb 0
Vs2outa s2outa out2 0
Vs2outb s2outb out2 0
Vw1a in1 s1wina 0
Vw1b in1 s1winb 0
Vw2a in2 s2wina 0
Vw2b in2 s2winb 0

* TERMINAL PROBES
Vt1in vdd in1 0
Vt1out out1 v1 0
Vt2in v1 in2 0
Vt2out out2 vout 0

* TOP-LEVEL WIRING AND LOAD
Cw_PA pa 0 18f
Cw_PB pb 0 18f
Cw_QA qa 0 18f
Cw_QB qb 0 18f
Cw_RA ra 0 18f
Cw_RB rb 0 18f
Cw_V1 v1 0 12f
Cload vout 0 40p
Iload vout 0 {iload}

* PRESETS
* Only the output and V1 start near their levels at 5 uA. The flying, gate and well nodes
* take their operating point under them and settle within the first microsecond. With those
* nodes preset too, the operating point at ff_hot fails every stepping method, and ngspice
* falls back to a transient one that drops every preset.
.param out5 = {2.985*vdd-iload*48k} mid5 = {(out5+vdd)/2}
.ic v(vout)={out5} v(v1)={mid5}

.csparam preset = {out5}

* Gear integration, because trapezoidal ringing on the 0 V probes flips sign every step and
* would be counted as reverse charge. The operating point under the presets needs more
* iterations and gmin steps than the defaults give.
.option method=gear itl1=1000 gminsteps=50

.control
save i(vs1ina) i(vs1inb) i(vs1outa) i(vs1outb) i(vs2ina) i(vs2inb) i(vs2outa) i(vs2outb)
+ i(vw1a) i(vw1b) i(vw2a) i(vw2b)
+ i(vt1in) i(vt1out) i(vt2in) i(vt2out) v(vout)
tran 0.1n 5u 0 0.2n

* SHARES OVER 20 WHOLE CYCLES
let worst = -1
set worst_name = none
foreach name s1ina s1inb s1outa s1outb s2ina s2inb s2outa s2outb
  let current = i(v$name)
  let reverse = (abs(current) - current) / 2
  let forward = (abs(current) + current) / 2
  meas tran qrev_$name integ reverse from=3u to=5u
  meas tran qfwd_$name integ forward from=3u to=5u
  let share = 100 * qrev_$name / qfwd_$name
  echo "share_$name = $&share"
  if share > worst
    let worst = share
    set worst_name = $name
  end
end

* WELL-RAIL DOUBLERS
* Their NMOS pass almost no net charge, only the recharge of their own nodes, so a share of
* their own forward charge means nothing. Their reverse charge is taken against the forward
* charge of the main input switch on the same side instead.
foreach side 1a 1b 2a 2b
  let current = i(vw$side)
  let reverse = (abs(current) - current) / 2
  meas tran qrev_w$side integ reverse from=3u to=5u
end
let share_w1a = 100 * qrev_w1a / qfwd_s1ina
let share_w1b = 100 * qrev_w1b / qfwd_s1inb
let share_w2a = 100 * qrev_w2a / qfwd_s2ina
let share_w2b = 100 * qrev_w2b / qfwd_s2inb
let worst_well = max(max(share_w1a, share_w1b), max(share_w2a, share_w2b))
echo "share_w1a = $&share_w1a"
echo "share_w1b = $&share_w1b"
echo "share_w2a = $&share_w2a"
echo "share_w2b = $&share_w2b"

let worst_terminal = -1
foreach name t1in t1out t2in t2out
  let current = i(v$name)
  let reverse = (abs(current) - current) / 2
  let forward = (abs(current) + current) / 2
  meas tran qrev_$name integ reverse from=3u to=5u
  meas tran qfwd_$name integ forward from=3u to=5u
  let share = 100 * qrev_$name / qfwd_$name
  echo "share_$name = $&share"
  if share > worst_terminal
    let worst_terminal = share
  end
end

* PRESETS
* A run that lost its presets measures a start-up, not a steady state, so it prints no figure
* for the row and fails.
meas tran vout_start find v(vout) at=0
let preset_error = abs(vout_start - preset)
echo "preset_error_v = $&preset_error"
if preset_error < 0.1
  echo "reverse_pct = $&worst"
else
  echo "the presets did not hold, so reverse_pct is not given"
end
echo "reverse_terminal_pct = $&worst_terminal"
echo "reverse_well_pct = $&worst_well"
echo "worst switch: $worst_name"
.endc

.end
