Reverse charge through the main switches, pumping every cycle at 5 uA

.include $ROOT/cells/pump_core.spice

* SUPPLY AND CLOCK
Vsupply vdd 0 {vdd}
Vclock clock 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Rclock clock clkp 50
Xclock vdd 0 clkp pa pb qa qb clock_gen

* PUMP CORE
* Wells and gate-boost cells sit on the core's VDD, V1 and VOUT ports, so
* they fall inside the terminal probes and outside the switch probes. The
* stage 1 n-well is on V1 and is therefore counted at the stage 2 input.
Xcore in1 in2 out2 pa pb qa qb s1ina s1inb s1outa s1outb s2ina s2inb s2outa s2outb pump_core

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
Cw_V1 v1 0 12f
Cload vout 0 40p
Iload vout 0 {iload}

* PRESETS
* The output and V1 start near their levels at 5 uA, and the flying and gate nodes in the
* rest state that CLKP low leaves (PA and QB high).
.param out5 = {2.985*vdd-iload*48k} mid5 = {(out5+vdd)/2}
.ic v(vout)={out5} v(v1)={mid5}
.ic v(xcore.xstage1.a)={mid5} v(xcore.xstage1.b)={vdd} v(xcore.g1a)={vdd} v(xcore.g1b)={2*vdd}
.ic v(xcore.xstage2.a)={mid5} v(xcore.xstage2.b)={out5} v(xcore.g2a)={mid5+vdd} v(xcore.g2b)={mid5}

* Gear integration, because trapezoidal ringing on the 0 V probes flips sign every step and
* would be counted as reverse charge.
.option method=gear

.control
save i(vs1ina) i(vs1inb) i(vs1outa) i(vs1outb) i(vs2ina) i(vs2inb) i(vs2outa) i(vs2outb)
+ i(vt1in) i(vt1out) i(vt2in) i(vt2out)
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

echo "reverse_pct = $&worst"
echo "reverse_terminal_pct = $&worst_terminal"
echo "worst switch: $worst_name"
.endc

.end
