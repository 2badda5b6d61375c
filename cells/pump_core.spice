.subckt pump_core VDD V1 VOUT PA PB QA QB RA RB S1INA S1INB S1OUTA S1OUTB S1WINA S1WINB
+ S2INA S2INB S2OUTA S2OUTB S2WINA S2WINB

* STAGE 1
Xstage1 S1INA S1INB S1OUTA S1OUTB PA PB G1A G1B H1A H1B VDD VDD WR1 F1A F1B pump_stage
Xgate1 VDD QA QB G1A G1B VDD VDD gate_boost
Xpgate1 V1 RA RB H1A H1B WR1 pgate_boost
Xwell1 S1WINA S1WINB PA PB G1A G1B WR1 VDD VDD W1A W1B well_boost

* STAGE 2
* The phases are exchanged so that stage 2 draws from V1 while stage 1 delivers into it.
Xstage2 S2INA S2INB S2OUTA S2OUTB PB PA G2A G2B H2A H2B V1 V1 WR2 F2A F2B pump_stage
Xgate2 V1 QB QA G2A G2B V1 V1 gate_boost
Xpgate2 VOUT RB RA H2A H2B WR2 pgate_boost
Xwell2 S2WINA S2WINB PB PA G2A G2B WR2 V1 V1 W2A W2B well_boost

* DEEP N-WELLS
* Magic extracts no device at the deep n-well to substrate junction, so its diode is placed here,
* one for each deep n-well of each stage. The extraction also gives that junction's capacitance,
* 8 to 15 fF a well, which the diode counts a second time on VDD and V1. The p-well to deep n-well junction is left out,
* since its terminals are tied together in every use, and the kit's pw2dn diode, with its series
* resistance of 9e-10/area ohm, puts microamps of rounding error on the supply current.
XDdeep1 0 VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=78.32 perim=35.4   $ 8.9 x 8.8 um deep n-well as drawn
XDdeep2 0 V1 sky130_fd_pr__model__parasitic__diode_ps2dn area=78.32 perim=35.4
XDgate1 0 VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=43.32 perim=26.6   $ 7.6 x 5.7 um, gate_boost
XDgate2 0 V1 sky130_fd_pr__model__parasitic__diode_ps2dn area=43.32 perim=26.6
XDwell1 0 VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=92.16 perim=40   $ 12.8 x 7.2 um, well_boost
XDwell2 0 V1 sky130_fd_pr__model__parasitic__diode_ps2dn area=92.16 perim=40

* V1 RESERVOIR
* Without it V1 dips while stage 2 draws from it, and the stage 1 drains rise above their well.
XCV1 V1 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ 2 pF, as a flying capacitor

* PARASITIC BIPOLARS
* Each p+ drain in a well rail is the emitter of the kit's vertical PNP to the substrate, and each
* n+ drain in a stage p-well the emitter of its NPN to the deep n-well. Their base-emitter junction
* doubles the MOSFET's own drain junction, which errs on the pessimistic side. Two 0.68 um PNP
* and two 1 um NPN stand for each main drain, one of each for an auxiliary drain.
XQP1A1 0 WR1 F1A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQP1A2 0 WR1 F1A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQP1B1 0 WR1 F1B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQP1B2 0 WR1 F1B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPW1A 0 WR1 W1A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPW1B 0 WR1 W1B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPH1A 0 WR1 H1A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPH1B 0 WR1 H1B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQN1A1 VDD VDD F1A 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQN1A2 VDD VDD F1A 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQN1B1 VDD VDD F1B 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQN1B2 VDD VDD F1B 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNW1A VDD VDD W1A 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNW1B VDD VDD W1B 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNG1A VDD VDD G1A 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNG1B VDD VDD G1B 0 sky130_fd_pr__npn_05v5_W1p00L1p00

XQP2A1 0 WR2 F2A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQP2A2 0 WR2 F2A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQP2B1 0 WR2 F2B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQP2B2 0 WR2 F2B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPW2A 0 WR2 W2A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPW2B 0 WR2 W2B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPH2A 0 WR2 H2A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQPH2B 0 WR2 H2B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQN2A1 V1 V1 F2A 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQN2A2 V1 V1 F2A 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQN2B1 V1 V1 F2B 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQN2B2 V1 V1 F2B 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNW2A V1 V1 W2A 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNW2B V1 V1 W2B 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNG2A V1 V1 G2A 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQNG2B V1 V1 G2B 0 sky130_fd_pr__npn_05v5_W1p00L1p00

* WIRING
Cw_G1A G1A 0 3f   $ 30 um of met1 at 0.09 fF/um from the boost cell to the gate
Cw_G1B G1B 0 3f
Cw_G2A G2A 0 3f
Cw_G2B G2B 0 3f
Cw_H1A H1A 0 3f   $ 30 um of met1 at 0.09 fF/um from the PMOS gate boost to the gate
Cw_H1B H1B 0 3f
Cw_H2A H2A 0 3f
Cw_H2B H2B 0 3f

.ends pump_core
