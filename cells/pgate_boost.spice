.subckt pgate_boost OUT RA RB HA HB NW

* BOOST CAPACITORS
XCHA HA RA sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1   $ 106 fF, over ten times the gate node, so the gate falls about 90% of VDD below the output
XCHB HB RB sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* RESET PAIR
XMHA HA HB OUT NW sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ resets 100 fF within a nanosecond
XMHB HB HA OUT NW sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pgate_boost
