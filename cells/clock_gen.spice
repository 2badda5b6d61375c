.subckt clock_gen VDD VSS CLKP PA PB QA QB RA RB

* CLOCK INVERTER
XMCN clkp_b CLKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCP clkp_b CLKP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FINISH DETECTORS
* A CMOS gate cannot trip at 10% or 90% of VDD, so the low detectors trip near a quarter of VDD
* and the high ones near three quarters. Their weak release edge and the gates behind them give
* the phase time to reach its rail before the next edge starts.
XMLAN pa_low PA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong lvt pull-down lowers the trip point
XMLAP pa_low PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, slow release
XMLBN pb_low PB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLBP pb_low PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLQAN qa_low QA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLQAP qa_low QA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLQBN qb_low QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLQBP qb_low QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHAP pa_high_b PA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong lvt pull-up raises the trip point, L=0.5 leaks an eighth of L=0.35 at ff_hot
XMHAN pa_high_b PA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down, slow release
XMHBP pb_high_b PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHBN pb_high_b PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHRAP ra_high_b RA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ RA and RB load only their detectors, so these are a quarter size
XMHRAN ra_high_b RA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHRBP rb_high_b RB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHRBN rb_high_b RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DETECTOR INVERTERS
* The inverter and buffer PMOS are hvt. Half of them rest off between bursts, where a standard
* PMOS of L=0.15 leaks about 100 nA/um at ff_hot, 2.7 uA in all.
XMIAN pa_busy pa_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIAP pa_busy pa_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIBN pb_busy pb_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIBP pb_busy pb_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIQAN qa_busy qa_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIQAP qa_busy qa_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIQBN qb_busy qb_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIQBP qb_busy qb_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* CROSS-COUPLED NOR PAIR
* fall_a asks PA to fall once CLKP is high, PB has finished rising and RA has turned MPA off,
* fall_b the mirror.
XMFAN1 fall_a clkp_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFAN2 fall_a pb_high_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFAN3 fall_a ra_high_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFAP1 fall_a_mid clkp_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMFAP2 fall_a_low pb_high_b fall_a_mid VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFAP3 fall_a ra_high_b fall_a_low VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFBN1 fall_b CLKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFBN2 fall_b pa_high_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFBN3 fall_b rb_high_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFBP1 fall_b_mid CLKP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFBP2 fall_b_low pa_high_b fall_b_mid VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFBP3 fall_b rb_high_b fall_b_low VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* MAIN PHASE GATES
XMGAN1 pa_gate fall_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAN2 pa_gate qa_busy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP1 pa_gate_mid fall_a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGAP2 pa_gate qa_busy pa_gate_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGBN1 pb_gate fall_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBN2 pb_gate qb_busy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP1 pb_gate_mid fall_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGBP2 pb_gate qb_busy pb_gate_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AUXILIARY PHASE GATES
XMGQAN1 qa_gate clkp_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGQAN2 qa_gate pa_busy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGQAP1 qa_gate_mid clkp_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGQAP2 qa_gate pa_busy qa_gate_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGQBN1 qb_gate CLKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGQBN2 qb_gate pb_busy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGQBP1 qb_gate_mid CLKP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGQBP2 qb_gate pb_busy qb_gate_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MAIN BUFFERS
XMBA1N pa_buffer pa_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out of eight into the output stage
XMBA1P pa_buffer pa_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMBA2N PA pa_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=1.74 pd=1.16 ps=5.74 $ 4.2 pF in about 3 ns
XMBA2P PA pa_buffer VDD VDD sky130_fd_pr__pfet_01v8_hvt w=18 l=0.15 ad=2.61 as=3.92 pd=1.16 ps=10.74 $ close to the pull-down
XMBB1N pb_buffer pb_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBB1P pb_buffer pb_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMBB2N PB pb_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=1.74 pd=1.16 ps=5.74
XMBB2P PB pb_buffer VDD VDD sky130_fd_pr__pfet_01v8_hvt w=18 l=0.15 ad=2.61 as=3.92 pd=1.16 ps=10.74

* AUXILIARY BUFFERS
XMBQA1N qa_buffer qa_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBQA1P qa_buffer qa_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBQA2N QA qa_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 pF in about 1 ns
XMBQA2P QA qa_buffer VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMBQB1N qb_buffer qb_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBQB1P qb_buffer qb_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBQB2N QB qb_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBQB2P QB qb_buffer VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* PMOS GATE BUFFERS
* RB is the complement of QA and RA of QB, one stage later, so that each output switch turns
* on with the input switch of the other half and turns off before its node moves.
XMBRA1N ra_buffer qb_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBRA1P ra_buffer qb_buffer VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBRA2N RA ra_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 pF in about 1 ns
XMBRA2P RA ra_buffer VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMBRB1N rb_buffer qa_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBRB1P rb_buffer qa_buffer VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBRB2N RB rb_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBRB2P RB rb_buffer VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* WIRE LOADS
Cw_clkp_b clkp_b 0 3f $ 30 um of met1 at 0.1 fF/um, to both NOR gates on the A side
Cw_pa_low pa_low 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_pb_low pb_low 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_qa_low qa_low 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_qb_low qb_low 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_pa_high_b pa_high_b 0 1.5f $ 15 um of met1 at 0.1 fF/um, across to the B-side NOR
Cw_pb_high_b pb_high_b 0 1.5f $ 15 um of met1 at 0.1 fF/um, across to the A-side NOR
Cw_pa_busy pa_busy 0 1f $ 10 um of met1 at 0.1 fF/um
Cw_pb_busy pb_busy 0 1f $ 10 um of met1 at 0.1 fF/um
Cw_qa_busy qa_busy 0 1f $ 10 um of met1 at 0.1 fF/um
Cw_qb_busy qb_busy 0 1f $ 10 um of met1 at 0.1 fF/um
Cw_fall_a fall_a 0 1f $ 10 um of met1 at 0.1 fF/um
Cw_fall_b fall_b 0 1f $ 10 um of met1 at 0.1 fF/um
Cw_fall_a_mid fall_a_mid 0 0.1f $ shared diffusion, 1 um of li1
Cw_fall_b_mid fall_b_mid 0 0.1f $ shared diffusion, 1 um of li1
Cw_fall_a_low fall_a_low 0 0.1f $ shared diffusion, 1 um of li1
Cw_fall_b_low fall_b_low 0 0.1f $ shared diffusion, 1 um of li1
Cw_ra_high_b ra_high_b 0 1.5f $ 15 um of met1 at 0.1 fF/um, across to the A-side NOR
Cw_rb_high_b rb_high_b 0 1.5f $ 15 um of met1 at 0.1 fF/um, across to the B-side NOR
Cw_ra_buffer ra_buffer 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_rb_buffer rb_buffer 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_pa_gate_mid pa_gate_mid 0 0.1f $ shared diffusion, 1 um of li1
Cw_pb_gate_mid pb_gate_mid 0 0.1f $ shared diffusion, 1 um of li1
Cw_qa_gate_mid qa_gate_mid 0 0.1f $ shared diffusion, 1 um of li1
Cw_qb_gate_mid qb_gate_mid 0 0.1f $ shared diffusion, 1 um of li1
Cw_pa_gate pa_gate 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_pb_gate pb_gate 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_qa_gate qa_gate 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_qb_gate qb_gate 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_pa_buffer pa_buffer 0 2f $ 20 um of met1 at 0.1 fF/um along the output fingers
Cw_pb_buffer pb_buffer 0 2f $ 20 um of met1 at 0.1 fF/um along the output fingers
Cw_qa_buffer qa_buffer 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_qb_buffer qb_buffer 0 0.5f $ 5 um of met1 at 0.1 fF/um

.ends clock_gen
