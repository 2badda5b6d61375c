* TOP LEVEL
.subckt agrafe_pump VDD VSS CLK EN VREF VOUT READY

* PUMP
Xcore VDD V1 VOUT PA PB QA QB RA RB VDD VDD V1 V1 VDD VDD V1 V1 VOUT VOUT V1 V1 pump_core

* CLOCK DRIVER
Xclock VDD VSS CLKP PA PB QA QB RA RB clock_gen

* REGULATION LOOP
Xdivider VOUT FB VSS divider
Xcomparator VDD VSS CLKC FB VREF CLEAR BELOW comparator
Xlogic VDD VSS CLK EN BELOW CLKC CLKP READY CLEAR pulse_skip

* WIRING BETWEEN BLOCKS
* Each phase runs about 150 um of met3 to four capacitor plates at 0.12 fF/um.
Cw_pa PA 0 18f
Cw_pb PB 0 18f
Cw_qa QA 0 18f
Cw_qb QB 0 18f
Cw_ra RA 0 18f
Cw_rb RB 0 18f
Cw_v1 V1 0 12f        $ 100 um of met3 between the stages
Cw_fb FB 0 6f         $ 60 um of met1, kept short because the tap is high impedance
Cw_below BELOW 0 5f   $ 50 um of met1
Cw_clear CLEAR 0 5f   $ 50 um of met1
Cw_clkc CLKC 0 5f     $ 50 um of met1
Cw_clkp CLKP 0 8f     $ 80 um of met1
.ends agrafe_pump
