.subckt well_boost INA INB PA PB GA GB WR PW DNW WA WB

* BOOST CAPACITORS
XCWA WA PA sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1   $ 100 fF, eight times the node, so the rail peaks within 0.12 VDD of the flying nodes
XCWB WB PB sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* RECHARGE SWITCHES
* The gates take the boosted input-switch gates, which are high only inside QA and QB. Gates
* on the other node would conduct from a lifted node to the input while PA and PB are both high.
XMWNA WA GA INA PW sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XMWNB WB GB INB PW sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* RAIL SWITCHES
* They conduct both ways, so the rail follows a falling peak within a few cycles and needs no bleed.
XMWPA WA WB WR WR sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XMWPB WB WA WR WR sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

.ends well_boost
