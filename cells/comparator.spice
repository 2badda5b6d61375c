.subckt comparator VDD VSS CLKC INP INN CLEAR BELOW

* CLOCK INVERTER
XMCN clk_b CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCP clk_b CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* STRONGARM LATCH
XMT tail clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only, the input pair sets the current
XM1 drain_p INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for 15 mV of 3-sigma offset
XM2 drain_n INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 out_p out_n drain_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 out_n out_p drain_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 out_p out_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 out_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET SWITCHES
* The input-pair drains are reset as well, so that no charge from the last decision is left
* to bias the next one.
XMR1 out_p clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR2 out_n clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR3 drain_p clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR4 drain_n clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* Each latch output sees one inverter whatever the stored decision. The SR latch gates load
* the two sides unequally with the state they hold, which would add hysteresis.
XMBP1N out_p_b out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBP1P out_p_b out_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBN1N out_n_b out_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBN1P out_n_b out_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBP2N reset_b out_p_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBP2P reset_b out_p_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBN2N set_b out_n_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBN2P set_b out_n_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR LATCH
* set_b falls when INN wins, which sets BELOW. CLKC rests low, in evaluation, while the macro
* is disabled, so a decision can hold set_b low for microseconds. CLEAR overrides it. The set
* PMOS keep their width, so that set_b and reset_b still drive equal gates.
XMSN1 BELOW set_b set_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSN2 set_mid above VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSN3 BELOW CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ CLEAR cuts the pull-up, so nothing fights it
XMSP1 BELOW set_b clear_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP2 BELOW above clear_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP3 clear_mid CLEAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice a set PMOS, so the stack keeps two thirds of its pull-up
XMRN1 above reset_b reset_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRN2 reset_mid BELOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRP1 above reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRP2 above BELOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE DECOUPLING
XCREF INN VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF matches the capacitance at FB, so that both inputs take the same kick

* WIRE LOADS
Cw_clk_b clk_b 0 2f $ 20 um of met1 at 0.1 fF/um to the tail and four reset gates
Cw_tail tail 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_drain_p drain_p 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_drain_n drain_n 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_out_p out_p 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_out_n out_n 0 0.5f $ 5 um of met1 at 0.1 fF/um
Cw_out_p_b out_p_b 0 0.3f $ 3 um of met1 at 0.1 fF/um
Cw_out_n_b out_n_b 0 0.3f $ 3 um of met1 at 0.1 fF/um
Cw_reset_b reset_b 0 1f $ 10 um of met1 at 0.1 fF/um, to the latch
Cw_set_b set_b 0 1f $ 10 um of met1 at 0.1 fF/um, to the latch
Cw_set_mid set_mid 0 0.1f $ shared diffusion, 1 um of li1
Cw_reset_mid reset_mid 0 0.1f $ shared diffusion, 1 um of li1
Cw_clear_mid clear_mid 0 0.1f $ shared diffusion, 1 um of li1
Cw_above above 0 0.5f $ 5 um of met1 at 0.1 fF/um

.ends comparator
