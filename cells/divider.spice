.subckt divider VOUT FB VSS

* UPPER STRING, 14 UNITS
XR1  VOUT n1   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2 $ 625 kOhm at 2 kOhm/sq; 0.69 um wide for 16 mV of 3-sigma output error
XR2  n1   n2   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR3  n2   n3   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR4  n3   n4   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR5  n4   n5   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR6  n5   n6   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR7  n6   n7   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR8  n7   n8   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR9  n8   n9   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR10 n9   n10  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR11 n10  n11  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR12 n11  n12  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR13 n12  n13  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR14 n13  FB   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2

* LOWER STRING, 6 UNITS
XR15 FB   n15  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR16 n15  n16  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR17 n16  n17  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR18 n17  n18  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR19 n18  n19  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2
XR20 n19  VSS  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=198.2

* COMPENSATION
* The main capacitors are one 10 x 10 um unit, 3 across the top and 7 across the bottom, so
* that their ratio follows the 6/14 resistor ratio whatever the MIM edge bias. XCT4 adds what
* the string's poly-to-substrate load and the comparator gate take from the top side, without
* which FB lags 60 mV behind a 0.42 V/us start-up ramp. Top plates face FB to keep the metal3
* plate parasitics off the tap.
XCT1 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF unit, 0.6 pF across 14 units
XCT2 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT3 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT4 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ 97 fF, lag trim
XCB1 FB VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 1.4 pF across 6 units
XCB2 FB VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB3 FB VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB4 FB VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB5 FB VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB6 FB VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB7 FB VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* WIRE LOADS
* Each joint is a 4 um li1 jumper between the heads of two neighbouring units, at 0.05 fF/um.
Cw_n1  n1  0 0.2f
Cw_n2  n2  0 0.2f
Cw_n3  n3  0 0.2f
Cw_n4  n4  0 0.2f
Cw_n5  n5  0 0.2f
Cw_n6  n6  0 0.2f
Cw_n7  n7  0 0.2f
Cw_n8  n8  0 0.2f
Cw_n9  n9  0 0.2f
Cw_n10 n10 0 0.2f
Cw_n11 n11 0 0.2f
Cw_n12 n12 0 0.2f
Cw_n13 n13 0 0.2f
Cw_n15 n15 0 0.2f
Cw_n16 n16 0 0.2f
Cw_n17 n17 0 0.2f
Cw_n18 n18 0 0.2f
Cw_n19 n19 0 0.2f

.ends divider
