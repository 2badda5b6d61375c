.subckt gate_boost VIN QA QB GA GB PW DNW

* BOOST CAPACITORS
XCXA GA QA sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3   $ 80 fF against about 10 fF on GA keeps 88% of the swing
XCXB GB QB sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
Cbottom_A QA 0 1f   $ 6.3 x 6.3 um met3 plate over field
Cbottom_B QB 0 1f

* RESET PAIR
XMXA GA GB VIN PW sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ resets 80 fF within a nanosecond
XMXB GB GA VIN PW sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends gate_boost
