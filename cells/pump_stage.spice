.subckt pump_stage INA INB OUTA OUTB PA PB GA GB HA HB PW DNW NW A B

* FLYING CAPACITORS
XCA A PA sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ 2 pF gives 25 kOhm a stage at 10 MHz and about 100 mV a cycle at ff_hot
XCB B PB sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* INPUT SWITCHES
XMNA A GA INA PW sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2   $ 5 ns time constant on 2 pF, even at ss_cold
XMNB B GB INB PW sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2

* OUTPUT SWITCHES
* Two fingers put the flying node on the shared inner drain, which halves its junction. The
* n-well sits on the stage's well rail, at the peak of the flying nodes, not on the output.
XMPA A HA OUTA NW sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=2 ad=0.9 as=1.8 pd=4.2 ps=8.4   $ little channel charge keeps reversion near 1%
XMPB B HB OUTB NW sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=2 ad=0.9 as=1.8 pd=4.2 ps=8.4

.ends pump_stage
