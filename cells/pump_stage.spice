.subckt pump_stage INA INB OUTA OUTB PA PB GA GB HA HB PW DNW NW A B

* FLYING CAPACITORS
XCA A PA sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ 2 pF gives 25 kOhm a stage at 10 MHz and about 100 mV a cycle at ff_hot
XCB B PB sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* The kit's MIM model has no bottom-plate parasitic, so it is added here.
Cbottom_A PA 0 20f   $ 32 x 32 um met3 over field, area and fringe
Cbottom_B PB 0 20f

* INPUT SWITCHES
XMNA A GA INA PW sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2   $ 5 ns time constant on 2 pF, even at ss_cold
XMNB B GB INB PW sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2

* OUTPUT SWITCHES
* Two fingers put the flying node on the shared inner drain, which halves its junction. The
* n-well sits on the stage's well rail, at the peak of the flying nodes, not on the output.
XMPA A HA OUTA NW sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=2 ad=0.9 as=1.8 pd=4.2 ps=8.4   $ little channel charge keeps reversion near 1%
XMPB B HB OUTB NW sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=2 ad=0.9 as=1.8 pd=4.2 ps=8.4

* WELLS
* The p-well to deep n-well junction is left out. Its terminals are tied together in every
* use, and the kit's pw2dn diode, with its series resistance of 9e-10/area ohm, puts
* microamps of rounding error on the supply current of any source that feeds the well.
XDdeep 0 DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=252 perim=64   $ 18 x 14 um deep n-well
Cwell NW 0 12f   $ 8 x 10 um n-well to substrate, which the kit models only as the PNP base

* WIRING
Cw_A A 0 5f   $ 50 um of met2 at 0.1 fF/um from the plate to both drains
Cw_B B 0 5f

.ends pump_stage
