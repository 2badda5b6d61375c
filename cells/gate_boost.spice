.subckt gate_boost VIN QA QB GA GB PW DNW

* BOOST CAPACITORS
XCXA GA QA sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3   $ 84 fF against about 18 fF on GA keeps about 80% of the swing
XCXB GB QB sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

* RESET PAIR
XMXA GA GB VIN PW sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ resets 80 fF within a nanosecond
XMXB GB GA VIN PW sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gate_boost
