.subckt pump_core VDD V1 VOUT PA PB QA QB S1INA S1INB S1OUTA S1OUTB S2INA S2INB S2OUTA S2OUTB

* STAGE 1
Xstage1 S1INA S1INB S1OUTA S1OUTB PA PB G1A G1B VDD VDD V1 pump_stage
Xboost1 VDD QA QB G1A G1B VDD VDD gate_boost

* STAGE 2
* The phases are exchanged so that stage 2 draws from V1 while stage 1 delivers into it.
Xstage2 S2INA S2INB S2OUTA S2OUTB PB PA G2A G2B V1 V1 VOUT pump_stage
Xboost2 V1 QB QA G2A G2B V1 V1 gate_boost

* WIRING
Cw_G1A G1A 0 3f   $ 30 um of met1 at 0.09 fF/um from the boost cell to the gate
Cw_G1B G1B 0 3f
Cw_G2A G2A 0 3f
Cw_G2B G2B 0 3f

.ends pump_core
