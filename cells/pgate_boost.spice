.subckt pgate_boost OUT RA RB HA HB NW

* BOOST CAPACITORS
XCHA HA RA sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1   $ 100 fF, about seven times the gate node, so the gate falls most of VDD below the output
XCHB HB RB sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
Cbottom_A RA 0 1f   $ 7.1 x 7.1 um met3 plate over field
Cbottom_B RB 0 1f

* RESET PAIR
XMHA HA HB OUT NW sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2   $ resets 100 fF within a nanosecond
XMHB HB HA OUT NW sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* WIRING
Cw_HA HA 0 3f   $ 30 um of met1 at 0.09 fF/um to the output switch gate
Cw_HB HB 0 3f

.ends pgate_boost
