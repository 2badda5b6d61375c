* BURST COUNTER
* An observer of the bench, outside the macro. It counts the rises of CLKP that follow at least
* gap of low CLKP (by default 100 ns, one skipped clock cycle), from the time settle on, so that
* a run can stop at a burst start. A timer charges at 1 V per gap while CLKP is low and is
* cleared once CLKP has been high for about 7 ns, so it stands above 1 V only after gap of low
* CLKP. COUNT is driven towards HOLD + 1 while a burst start lasts and HOLD follows COUNT
* otherwise, so COUNT steps by exactly one at each burst start.
.subckt burst_counter clkp count params: vdd=1.8 settle=0 gap=100n
.func high(x) {0.5*(1 + tanh(50*x))}

* TIMER
Rdelay clkp late 1k
Cdelay late 0 10p
Ctimer timer 0 1p
Btimer 0 timer I = 1e-12/gap*(1 - high(v(clkp) - vdd/2))*(1 - high(v(timer) - 2))
+ - 2m*v(timer)*high(v(late) - vdd/2)

* COUNT
Bstart start 0 V = high(v(clkp) - vdd/2)*high(v(timer) - 1)*(time >= settle ? 1 : 0)
Bfreeze freeze 0 V = high(v(clkp) - 0.3*vdd)*high(v(timer) - 0.8)
Ccount count 0 1p
Chold hold 0 1p
Bcount 0 count I = 2m*(v(hold) + 1 - v(count))*v(start)
Bhold 0 hold I = 2m*(v(count) - v(hold))*(1 - v(freeze))
Rcount count 0 1T
Rhold hold 0 1T

* The timer starts empty, so the first pump edge of a run starts a burst only gap or more into
* the run.
.ic v(timer)=0 v(count)=0 v(hold)=0
.ends burst_counter
