# agrafe-pump

agrafe-pump is a regulated 4.0 V charge pump hard macro on SKY130. It runs from the 1.8 V core supply (1.62 to 1.98 V, -40 to 105 C) and delivers up to 5 uA into 40 pF, for microamp bias rails above the supply. Two cross-coupled stages in series give an open-circuit output of three times the supply. A plain cross-coupled doubler loses charge backwards through its switches at every clock edge. Here the NMOS switch gates are driven by a small auxiliary cross-coupled doubler in each stage, and a clock driver orders the edges so that every switch is off before its flying node moves, which removes that reversion loss. A clocked comparator watches the divided output, and pulse-skip logic passes a pump cycle only when the output is below its target.

Each lifted flying node overshoots its stage output by 0.6 to 0.9 V before its PMOS can pass the charge, so the PMOS n-well cannot sit on the output, where the drain junction and its vertical PNP would send much of the delivered charge into the substrate. Each stage therefore puts its PMOS in a well rail held at the peak of the flying nodes by a small doubler of its own (well_boost), drives the PMOS gates from a second doubler referenced to the stage output (pgate_boost, phases RA and RB), and V1 has a 2 pF reservoir. The kit's vertical PNP and NPN sit at every drain of the pump in every bench.

```
            VDD ──┬─────────────┐
                  │       ┌─────┴──────┐ V1  ┌────────────┐
                  │       │ pump_stage ├─────┤ pump_stage ├──┬── VOUT
                  │       │ + boosts   │     │ + boosts   │  │
                  │       └──▲──────▲──┘     └──▲──────▲──┘  │
                  │ PA PB QA QB RA RB          │      │     │
 CLK ──┬─► pulse_skip ─CLKP─► clock_gen ────────┴──────┘     │
 EN ───┼─►    │  ▲   └─► READY                            divider
       │      │  │ BELOW                                     │ FB
       │ CLKC └──┴──────── comparator ◄──────────────────────┘
 VREF ─┴─────────────────────────► (INN)
```

On each rising edge of CLKP the clock driver takes QB low and RA high, then PB high, then PA low once RA is high, then QA high and RB low, each edge starting only when the previous phase has reached its rail. RA is the complement of QB and RB of QA. The falling edge runs the mirror sequence, and stage 2 takes every pair of phases exchanged. With CLKP low the stages rest with PA and QB high and RA low, which draws no current.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V core supply |
| VSS | ground | substrate and ground |
| CLK | input | 10 MHz clock |
| EN | input | asynchronous enable; low stops the pump and resets the logic |
| VREF | input | 1.2 V reference |
| VOUT | output | regulated 4.0 V, 0 to 5 uA, 40 pF external |
| READY | output | high from the first cycle that the loop skips after it has pumped; low while EN is low |

EN must be held low while VDD ramps and until VREF is valid. The macro has no power-on reset of its own, and its flags start in an unknown state until EN is low.

## Results

Every figure in this table comes from the CI run of commit 6fd632a on 2026-12-24 (`signoff run signoff/agrafe_pump.toml` on a clean clone, SIGNOFF PASS). pump_stage, gate_boost, pgate_boost and well_boost are simulated from their extracted layouts (capacitance only), the clock driver, comparator and divider from their SPICE netlists with estimated wire loads, and pulse_skip from the kit's cell netlists, which carry no junction areas and no wiring. Its supply current therefore reads low, and so does every supply-current and efficiency figure here. The kit's vertical PNP and NPN sit at every drain of the pump. The netlist column is signoff's own label, which reads schematic while any block of the run stays schematic; the four pump cells are extracted in every row. A mean-output range is the 3-sigma span about the mean of the nominal run and the ten mismatch samples, other ranges are the least and greatest value, and the model rows come from the model bench of the same run.

| Row | Limit | tt | ss_cold | ff_hot | Margin | Netlist |
|---|---|---|---|---|---|---|
| Mean output voltage, 0 to 5 uA, with mismatch | 3.8 to 4.2 V | 3.923 to 4.11 | 3.898 to 4.102 | 3.954 to 4.111 | 0.0892 V | schematic |
| Output ripple peak to peak, 0 to 5 uA | <= 150 mV | 67.92 to 71.71 | 36.3 to 47.38 | 104.7 to 109.3 | 40.7 mV | schematic |
| Power conversion efficiency at 5 uA | >= 35 % | 53.48 | 56.09 | 45.59 | 10.6 % | schematic |
| Supply current with no load, regulating | <= 6 uA | 3.566 | | | 2.43 uA | schematic |
| Enable to the first skipped clock cycle at 5 uA | <= 12 us | 3.605 | 5.506 | 2.705 | 6.49 us | schematic |
| Reverse charge through the main switches, share of forward charge per cycle, pumping every cycle at 5 uA | <= 2 % | 1.27 | | | 0.73 % | schematic |
| Output divider current at 4.2 V | <= 0.5 uA | 0.3372 | 0.2641 | 0.4396 | 0.0604 uA | schematic |
| Whole circuit from enable regulates at 5 uA, every corner | 3.8 to 4.2 V | 4.002 | 3.984 | 4.026 | 0.174 V | schematic |
| Whole circuit through enable, load steps, disable and re-enable, mean output in each steady window | 3.8 to 4.2 V | 3.994 to 4.018 | | | 0.182 V | schematic |
| Behavioural model against the transistors, mean output at 5 uA | <= 3 % | 0.3524 | 0.2485 | 0.3075 | 2.65 % | schematic |
| Failures of the self-checking logic bench around the model | <= 0 | 0 | | | 0 | configured |
| Unknown outputs after reset in Icarus | <= 0 | 0 | | | 0 | configured |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate | >= 0 ns | 28.34 | | | 28.3 ns | configured |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate | >= 0 ns | 0.17 | | | 0.17 ns | configured |
| Routing violations of the logic | <= 0 | 0 | | | 0 | configured |
| Power conversion efficiency at 5 uA, typical (stretch) | >= 50 % | 53.48 | | | not met | schematic |
| Mean output in each steady window of a supply step up by 0.36 V and back, at 5 uA | 3.8 to 4.2 V | | 3.978 to 4.018 | | 0.178 V | schematic |
| Output when READY rises after enable and after each re-enable | >= 3.8 V | 4.012 to 4.039 | | | 0.212 V | schematic |
| Level of a phase that must have finished falling when the next edge starts | <= 10 % | 0.3751 | 0.3274 | 2.578 | 7.42 % | schematic |
| Level of a phase that must have finished rising when the next edge starts | >= 90 % | 99.65 | 99.6 | 99.67 | 9.6 % | schematic |
| CLKP rising to the last edge of the sequence | <= 14 ns | 4.721 | 7.571 | 3.736 | 6.43 ns | schematic |
| CLKP falling to the last edge of the sequence | <= 14 ns | 4.787 | 7.662 | 3.778 | 6.34 ns | schematic |
| Comparator trip point against VREF through the divider, kickback and clocking included | -10 to 10 mV | -2.139 | -2.46 | -2.141 | 7.54 mV | schematic |
| Pump edges after enable with VREF at 0 V, 5 uA | <= 0 | 0 | 0 | 0 | 0 | schematic |
| READY rises after enable with VREF at 0 V, 5 uA | <= 0 | 0 | 0 | 0 | 0 | schematic |
| Behavioural model with parameters from the block benches, mean output at 5 uA | 3.8 to 4.2 V | 3.989 | 3.978 | 4.009 | 0.178 V | schematic |

With the junctions and wiring of pulse_skip's cells, the typical efficiency at 5 uA is below 50 %, so the stretch is not met.

The steady runs start with every node of the pump core where a burst leaves it, VOUT at 4.0 V and FB 4 mV below the divider's ratio, where the comparator's kick leaves it once the comparator clocks. An observer in the bench counts the burst starts and stops the run at the last one that the window needs. With no load the window is one ripple period, the first that the loop starts, and V1 starts 20 mV over the midpoint of VDD and VOUT, where a burst finds it after a long skip. A burst start bounds that window only after at least 1 us of skipped cycles, so that the burst of the first decision and the climb of a sample that trips above the preset are left out and such a sample is read in full (review cases R4.2 and R4.10). With a load it holds ten ripple periods from 1 us on. Each regulating steady run also prints decision_overlap_mv, the highest FB - VREF at which the comparator passed a pump cycle less the lowest at which it skipped one; in that run it was at most 7.0 mV (ff_hot, 5 uA, mismatch sample 2). Compared with the sign-off of commit c2cc3c9, the upper end of the mean output rose by up to 20 mV, since the samples that trip high are now read in full, and the efficiency at tt fell from 54.7 to 53.5% over the shorter window.

The clock-driver figures at tt moved when the sign-off took the KLU solver: CLKP rising to the last edge read 5.96 ns with ngspice's sparse solver and 4.72 ns with KLU, and the sparse figure moved to 5.40 ns at reltol 1e-4 while KLU's stayed at 4.72 ns, so the sparse solution at tt was the inexact one (doc/failures.md).

The rows, the analog sign-offs of the drawn cells and the planted faults are in that run's log. doc/datasheet.md gives the same table. The figures further down this README that name an earlier commit were simulated on the schematic, before the cells were drawn.

### Sign-off time

In the CI run of commit 6fd632a on 8 cores the whole `.ci/run` took 1358 s (22.6 minutes), of which the whole-macro sign-off took 1264 s, its rows 1047 s and its three planted faults 216 s. The longest run was the sequence, 264 s, and the runs took 7861 s in all. `scripts/bench_times.py` times every run folder from its first input to its last log, command benches included, and the model bench prints the time of each of its decks (at tt: steady 29 s, trip 20 s, quiescent 16 s, pump core 18 s).

| Bench | Runs | Total s | Longest s |
|---|---:|---:|---:|
| steady | 69 | 6220 | 173 |
| startup | 3 | 467 | 174 |
| sequence | 1 | 264 | 264 |
| model | 3 | 254 | 86 |
| comparator | 3 | 247 | 85 |
| supply_step | 1 | 171 | 171 |
| no_reference | 3 | 93 | 33 |
| flow | 1 | 59 | 59 |
| clock_gen | 3 | 57 | 20 |
| reversion | 1 | 22 | 22 |
| divider | 3 | 5 | 2 |
| logic | 1 | 1 | 1 |
| all runs | 92 | 7861 | 264 |

This machine's speed varies between runs: with no deck changed, the sum of run seconds was 8111 s in the CI run of commit d75981a (whole run 1464 s) and 12,943 s in that of commit ab9c94b (2280 s, sequence 418 s). The CI run of commit 67bdcdc, with every lever below but the last, took 1529 s, and its 45 us sequence run took 400 s, the last 66 s of it alone at the end of the rows. The runs start in the order of the rows that first name their bench, so the sequence starts after every steady and start-up run.

Each lever was run beside the deck before it, one bench at one corner on this machine (CPU seconds of one ngspice run, or the wall time of a run in a CI run where the row says so):

| Lever | Run | Before | After | Figures |
|---|---|---:|---:|---|
| KLU solver (`[spice] options`) | steady, tt, no load, deck of c3b6cd3 | 277 s | 238 s | VOUT -0.3 mV, ripple +0.1 mV |
| no-load run stopped at its third burst start, window the second period | steady, tt, no load | 266 s (32 us) | 122 s (about 19 us) | see "Long runs" |
| loaded run stopped at its eleventh burst start, ten periods from 1 us | steady, tt, 5 uA | about 100 s (10 us) | 56 s (6.5 us) | see "Long runs" |
| sequence from 3.0 V, windows of whole ripple periods, stopped at its last burst start, seven vectors saved | sequence, tt | 615 s (78 us) | 277 s (45 us) | five windows 3.999 to 4.017 V against 4.000 to 4.020 V |
| no-load window the first period that the loop starts, V1 preset 20 mV over the midpoint | steady, tt, no load, decks of the CI run of 5f687b0 and of commit 2712deb, run at once | 135 s (20.5 us) | 70 s (11.4 us) | VOUT 4.0194 V in both, ripple 67.8 and 67.9 mV |
| the model bench's 5 uA run stopped after three ripple periods | model, tt, steady deck, CI runs of 5f687b0 and 67bdcdc | 75 s | 45 s | vout_error_pct 0.324 and 0.352% |
| supply levels of 5 us in place of 9 | supply_step, ss_cold, 5 uA, CI run of 5f687b0 and `signoff sim` on 3a9acc8 | 320 s (29 us) | 166 s (17 us) | windows 3.978 to 4.018 V against 3.981 to 4.021 V |
| sequence with the load drawn from the start, down for one no-load period and up again | sequence, tt, decks of commits 67bdcdc and d64c8b9, run at once | 383 s (45 us) | 305 s (37 us) | five windows 3.994 to 4.018 V against 3.999 to 4.017 V |

The after column of the first three steady and sequence rows is the wall time of the run in the CI run of commit d75981a, with eight runs at once. A loaded window of three periods was tried first and scattered the efficiency by 6 points (doc/failures.md).

### Long runs

`make long-runs` reruns each corner at no load and 5 uA from the decks of a sign-off, nominal and the mismatch samples of highest and lowest mean output, with the burst count lifted so that each run goes on for 90 us (no load) or 66 us (5 uA). Each row compares the bench's own window (one ripple period with no load, ten with 5 uA) with the window of the same length that starts at least 50 us after it, and agrees when mean and ripple are each within 3 mV. The no-load rows ran from the decks of the CI run of commit 5f687b0 with the V1 preset of commit 2712deb (`python3 scripts/rerun_steady.py long --load 0`), and the tables were read with the window of commit 67bdcdc. The 5 uA rows ran from the decks of the CI run of commit d75981a, for 60 us or, where that held no late window, 66 us. Later commits changed those decks at 5 uA only in the expression of the burst counter's timer. In the CI run of commit 6fd632a that moved the nominal tt figures by round-off (0.01 mV of mean output), and ff_hot sample 2, whose decisions cross at the default tolerance, by 3.2 mV of mean and 0.8 mV of ripple.

| Corner | Load (uA) | Run | Sample | First mean (V) | Late mean (V) | First ripple (mV) | Late ripple (mV) | Late window from (us) | Agree |
|---|---:|---|---:|---:|---:|---:|---:|---:|---|
| tt | 0 | nominal | 0 | 4.0194 | 4.0192 | 67.9 | 67.4 | 56.5 | yes |
| tt | 0 | highest | 1 | 4.0644 | 4.0656 | 63.8 | 65.2 | 56.4 | yes |
| tt | 0 | lowest | 9 | 3.9819 | 3.9809 | 72.0 | 69.2 | 64.2 | yes |
| tt | 5 | nominal | 0 | 4.0020 | 4.0016 | 71.6 | 71.4 | 51.8 | yes |
| tt | 5 | highest | 1 | 4.0494 | 4.0472 | 67.1 | 69.1 | 51.8 | yes |
| tt | 5 | lowest | 9 | 3.9660 | 3.9649 | 68.8 | 68.7 | 51.3 | yes |
| ss_cold | 0 | nominal | 0 | 4.0016 | 4.0017 | 36.3 | 35.7 | 52.6 | yes |
| ss_cold | 0 | highest | 1 | 4.0589 | 4.0600 | 32.6 | 33.0 | 54.6 | yes |
| ss_cold | 0 | lowest | 9 | 3.9660 | 3.9649 | 39.2 | 37.2 | 61.5 | yes |
| ss_cold | 5 | nominal | 0 | 3.9856 | 3.9872 | 47.4 | 49.4 | 51.3 | yes |
| ss_cold | 5 | highest | 1 | 4.0473 | 4.0483 | 43.5 | 43.2 | 51.3 | yes |
| ss_cold | 5 | lowest | 9 | 3.9536 | 3.9533 | 56.8 | 56.7 | 51.7 | yes |
| ff_hot | 0 | nominal | 0 | 4.0389 | 4.0389 | 104.7 | 104.1 | 61.2 | yes |
| ff_hot | 0 | highest | 1 | 4.0743 | 4.0742 | 101.2 | 103.0 | 67.0 | yes |
| ff_hot | 0 | lowest | 9 | 4.0084 | 4.0070 | 109.2 | 106.5 | 66.6 | yes |
| ff_hot | 5 | nominal | 0 | 4.0224 | 4.0250 | 106.0 | 105.1 | 51.3 | yes |
| ff_hot | 5 | highest | 1 | 4.0620 | 4.0607 | 99.4 | 99.0 | 51.6 | yes |
| ff_hot | 5 | lowest | 2 | 3.9931 | 3.9924 | 127.1 | 118.0 | 51.4 | no |

17 of the 18 runs agree, within 2.6 mV of mean and 2.8 mV of ripple. ff_hot, 5 uA, sample 2 agrees in its mean (0.7 mV) but its first window reads 9 mV more ripple than the late one. It is the run whose comparator decisions crossed furthest at the default tolerance (next section), and a wrongly passed cycle in the first window lifts its ripple. In the first reading of the no-load tables, with the window opened by any burst after 0.45 us, samples 1 at ss_cold and ff_hot did not agree, since the burst of the first decision opened the window (doc/failures.md).

### Comparator tolerance

The whole-macro benches integrate at ngspice's default reltol of 1e-3. `make comparator-tolerance` reran the four steady runs of the CI run of commit d75981a whose decisions crossed furthest, at 1e-3 and at 1e-4:

| Corner | Load (uA) | Sample | Decision overlap (mV) | Mean (V) | Ripple (mV) | Supply (uA) |
|---|---:|---:|---|---|---|---|
| ff_hot | 2.5 | nominal | 1.48, -0.11 | 4.0264, 4.0292 | 109.3, 103.8 | 15.05, 13.21 |
| tt | 5 | 6 | 3.44, -0.57 | 4.0396, 4.0344 | 76.5, 65.2 | 20.40, 21.03 |
| tt | 5 | 3 | 3.49, -0.56 | 3.9951, 3.9879 | 79.5, 67.0 | 20.93, 20.91 |
| ff_hot | 5 | 2 | 6.35, -0.68 | 3.9931, 3.9966 | 127.1, 104.6 | 24.91, 21.64 |

At 1e-4 no decision crosses, and at 1e-3 a wrongly passed cycle adds a whole pump step, so the figures do not agree within their noise. The ripple and supply current read high at the default tolerance, the safe side of their rows, and the mean moves by up to 7 mV either way. comparator_tolerance therefore stays open in signoff/pending, since 1e-4 in every run would take about 1.7 times as long.

### Supply current by block

No-load supply current of each block over whole ripple periods, from `make idle-share` on commit 0cfb1cf (schematic with the parasitic bipolars). The blocks add up to the whole macro's supply current in the same run. The clock driver drew 5.96 uA at ff_hot before its resting PMOS were made hvt and its detector PMOS longer (review case R3.2). pulse_skip's figure leaves out its cells' junctions and wiring and reads low.

| Block | tt (uA) | ff_hot (uA) |
|---|---:|---:|
| pump core | 0.258 | 0.384 |
| clock_gen | 0.741 | 1.249 |
| comparator | 0.918 | 1.166 |
| pulse_skip | 1.362 | 1.916 |
| whole macro | 3.279 | 4.715 |

### Supply current while disabled

While EN is low every flop and latch of pulse_skip is held in reset, and the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) behind the CLK input buffer stops their clock. Its latch takes EN only while CLK is low, so every gated pulse is a whole high time of CLK. The disabled bench (`benches/disabled.sp`, read by no row) holds EN low, runs CLK for 5 us and then stops it low, and prints the mean supply current over whole clock periods from 1 to 5 us and from 6 to 8 us. The figures come from `signoff sim signoff/agrafe_pump.toml disabled --corner C` on commit 8fb425c (schematic). With CLK running, these figures leave out the junctions and wiring of the CLK input buffer and the clock gate, and read low.

| Corner | CLK running (uA) | CLK stopped (uA) |
|---|---:|---:|
| tt | 0.233 | 0.002 |
| ff_hot | 1.052 | 0.554 |

With CLK running, the CLK input buffer and the clock input of the gate draw 0.158 and 0.072 uA at tt, and 0.398 and 0.101 uA at ff_hot. The rest at ff_hot is leakage, mostly of clock_gen (0.350 uA) and the comparator (0.173 uA), which CLK does not change. Before the gate, on commit 8373bed, the clock ran to all seven flops and latches, and the macro drew 1.086 uA at tt and 2.096 uA at ff_hot with CLK running.

### Crossings

Each block's shortest bench at the crossings of the ranges, from `make crossings` on commit 0cfb1cf. The start-up bench stands for pulse_skip and the loop. Every row is met at every crossing.

| Row | Limit | ss, 105 C, 1.62 V | ff, -40 C, 1.98 V | sf, 27 C, 1.8 V | fs, 27 C, 1.8 V | ss, -40 C, 1.62 V, MIM high, res low | ff, 105 C, 1.98 V, MIM low, res high |
|---|---|---|---|---|---|---|---|
| startup_time (us) | at most 12 | 5.71 | 2.71 | 3.61 | 3.61 | 4.61 | 3.21 |
| regulation (V) | 3.8 to 4.2 | 3.984 | 4.024 | 4.001 | 4.004 | 3.995 | 4.001 |
| divider_current (uA) | at most 0.5 | 0.292 | 0.396 | 0.336 | 0.336 | 0.396 | 0.292 |
| clock_prev_low (%) | at most 10 | 0.34 | 0.52 | 0.34 | 0.36 | 0.31 | 2.14 |
| clock_prev_high (%) | at least 90 | 99.70 | 99.70 | 99.74 | 99.69 | 99.66 | 99.74 |
| clock_sequence_rise (ns) | at most 14 | 7.49 | 3.00 | 4.67 | 4.60 | 7.43 | 3.63 |
| clock_sequence_fall (ns) | at most 14 | 7.57 | 3.06 | 4.74 | 4.66 | 7.52 | 3.67 |
| comparator_offset (mV) | -10 to 10 | -2.79 | -1.81 | -2.47 | -2.14 | -1.81 | -3.12 |

The divider current follows only the resistor corner, because ngspice drops the temperature coefficient of res_xhigh_po.

### Reversion at other corners

`make reversion-corners` on commit df3f495 gave 0.67% at tt, 0.81% at ff_hot and 0.84% at ff, -40 C, 1.98 V, with the well-rail NMOS at 1.27%, 1.28% and 1.45% of the main forward charge. The bench presets only the output and V1. With the flying, gate and well nodes preset too, the operating point at ff_hot failed every stepping method and fell back to a transient one that drops the presets.

## Behavioural model

`models/agrafe_pump.sv` models the pump core, the clock driver, the divider and the comparator in real-number SystemVerilog, and connects to pulse_skip through CLK, CLKC, CLKP, CLEAR and BELOW. It advances once per clock period T = 1/f. The pump moves half of a cycle's charge on each edge of CLKP, and the comparator samples between them, so the falling half is added at the next period:

    q = (Voc - VOUT) / (2 Rout f)                         for each half of a pump cycle
    VOUT += (q_previous_falling_half + q - (ILOAD + VOUT / Rdiv) T) / Cout
    QSUPPLY += Iq T + (2 q ratio + Esw / VDD)             the last term only in a pump cycle
    BELOW = ratio_div VOUT < VREF + trip offset           at each falling edge of CLKC

CLEAR holds BELOW low, and an evaluation in which both VOUT ratio_div and VREF are below the input pair's threshold leaves BELOW as it was. VOUT is the output in the first half of each period, which is what the comparator sees. A bench may change `load_current` during a run.

| Parameter | Meaning | Source at each corner |
|---|---|---|
| VOC, ROUT | open-circuit output and output resistance | `benches/model/pump_core.sp`, two cores pumping every cycle with the output held near 3.8 and 4.2 V through 1 kOhm, straight line through the charge a cycle |
| INPUT_RATIO, SWITCHING_ENERGY | supply charge for each delivered charge, and the rest of a pump cycle's energy | the same deck, core and clock driver supplies, straight line against the delivered charge; the clock driver's static current is taken out |
| TRIP_OFFSET | FB against VREF at the trip point | `benches/model/trip.sp`, the tap ramped 30 mV up and down through the divider, CLKC through the cells that make it in pulse_skip |
| DIVIDER_RATIO, DIVIDER_RESISTANCE | tap ratio and total resistance | `benches/divider.sp` at 4.2 V |
| QUIESCENT_CURRENT | clock driver, comparator and pulse_skip while the loop skips | `benches/model/quiescent.sp`, the three blocks wired as in the top level with the tap 20 mV above VREF. pulse_skip's part of it is simulated without its cells' junctions or wiring, so the model's supply current reads low and its efficiency high |
| INPUT_THRESHOLD | input pair threshold for the unresolved evaluation | estimated, 0.45 V, not fitted |
| VDD, VREF, ILOAD, COUT, FREQUENCY | conditions | corner, 1.2 V, sweep, 40 pF, 10 MHz |

The `model` bench (`scripts/model_bench.py`) runs these decks on the netlists that signoff gives it, fits the parameters, sweeps the model in Icarus with the pulse_skip RTL at 0 to 5 uA in steps of 0.5 uA for 4000 clock periods, and runs the steady bench of the whole macro at 5 uA. The model's mean, ripple and efficiency are taken over whole ripple periods from the second burst after 50 us, since the model starts from its own initial state. vout_error_pct compares the two mean outputs at 5 uA.

The trip point is read 1 to 2.5 us after the comparator starts clocking, as the whole-macro benches see it. The kick of each StrongARM reset on the tap relaxes through the divider in about 15 us, and in long operation the trip point is about 2.5 mV higher at the tap (8 mV at the output, tt). The ramp moves the tap 3 mV a clock period, so each trip reading has a resolution of 3 mV at the tap and the printed hysteresis is no better than that.

### Model figures

From `signoff sim signoff/agrafe_pump.toml model --corner C --out build/model/C` at each corner, as `make model` runs it, on commit 86b0ff8, schematic of every cell except pump_stage, which is extracted from its layout. The rows from Voc to the quiescent current are the fitted parameters, and the last three rows come from the bench's transistor run of the whole macro.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mean VOUT at 0, 2.5 and 5 uA (V) | 4.012, 4.003, 3.994 | 3.989, 3.981, 3.979 | 4.027, 4.018, 4.009 |
| Ripple at 0, 2.5 and 5 uA (mV) | 72, 65, 60 | 37, 28, 42 | 114, 107, 100 |
| Efficiency at 2.5 and 5 uA (%) | 46.1, 53.6 | 49.3, 56.2 | 38.6, 47.0 |
| Supply current at 0 uA (uA) | 3.44 | 3.04 | 4.77 |
| Voc (V) | 5.381 | 4.836 | 5.924 |
| Rout (kOhm) | 48.1 | 56.8 | 42.6 |
| Input ratio | 2.979 | 2.978 | 2.982 |
| Switching energy (pJ) | 2.50 | 1.95 | 3.37 |
| Trip offset (mV) | -6.1 | -7.6 | -7.6 |
| Divider ratio, resistance (MOhm) | 0.30023, 12.49 | 0.30024, 14.37 | 0.30023, 10.62 |
| Quiescent current (uA) | 2.33 | 1.99 | 3.50 |
| Transistors, mean VOUT at 5 uA (V) | 4.001 | 3.982 | 4.019 |
| Transistors, ripple and efficiency at 5 uA (mV, %) | 69, 55.7 | 52, 58.1 | 107, 46.0 |
| vout_error_pct (at most 3) | 0.17 | 0.09 | 0.25 |

The planted fault `tests/faults/divider_tap.patch` moves the divider tap one unit, to 7/20. On a patched copy the bench at ss_cold gave a model mean of 3.420 V at 5 uA against 3.386 V on the transistors, so model_vout fails while the agreement holds.

## Layout

The pump stage and its three auxiliary doublers are drawn by one Magic Tcl script each (layout/), from the kit's device generators, and `make layout` writes their GDS under build/layout. In every cell the A and B halves are mirror images, the flying node is the top plate of its MIM capacitor and the driven phase the bottom plate, and nothing else runs under the plates. The NMOS of a cell sit in one deep n-well with its n-well ring, tied to the stage input, and their isolated p-well is tapped to PW. The PMOS sit in their own n-well on the stage's well rail, outside the deep n-well, with an unlabelled p+ substrate ring between the two wells. Every port is labelled on metal in the top cell.

Each drawn cell has a configuration of kind analog (signoff/CELL.toml) with DRC in the kit's KLayout deck and Magic's full rules, LVS against its schematic, capacitance extraction, and one row of its own from a short bench of the cell between its real neighbours at tt, ss_cold and ff_hot. The models configuration carries each cell's layout key, so every bench of the whole macro simulates the extracted netlists, mismatch runs included. The deep n-well to substrate diodes and the parasitic bipolars are not extracted devices and stay in pump_core, at the cells' ports.

The figures in this table come from the four analog sign-offs (`signoff run signoff/CELL.toml`) of the CI run of commit d75981a, where LVS of signoff/well_boost.toml also caught the planted layout fault. The extracted wiring of pump_stage is that of its layout script after the gate wires were moved (268 fF, from a Magic extraction of commit 0893d75).

| Cell | Area (um2) | Extracted wiring (fF) | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| pump_stage | 2551 | 268 | output resistance of stage 1 at 10 MHz, at most 60 kOhm | 22.5 kOhm | 27.2 kOhm | 19.7 kOhm |
| gate_boost | 189 | 29 | boosted NMOS gate above VIN, at least 1.15 V | 1.48 V | 1.29 V | 1.66 V |
| pgate_boost | 209 | 23 | PMOS gate below the stage output, at least 1.4 V | 1.64 V | 1.46 V | 1.82 V |
| well_boost | 518 | 52 | well rail minus the highest PMOS drain in its well, at least -0.3 V | -0.132 V | -0.137 V | -0.127 V |

The planted layout fault (tests/faults/layout_contact.patch) drops the via2 that joins the top plate of one well_boost capacitor to the rest of WA, and LVS of signoff/well_boost.toml must report it.

The boosted gate wires GA, GB, HA and HB leave pump_stage outside their switch leads, with a PW or NW wire between gate wire and lead. Beside the lead they had coupled 0.64 fF (GA to INA) and 0.59 fF (HA to OUTA), which the reversion bench's lead probes read as reverse charge, and the reverse share at tt fell from 1.45 to 1.27% when they were moved. What is left above the schematic's 0.82% is displacement current through the flying node's coupling to its leads (0.31 and 0.41 fF), 0.28 fF of it inside the switch device, so that no wiring change removes it (review case R4.9).

![pump_stage](doc/layout_pump_stage.png)

![gate_boost, pgate_boost and well_boost](doc/layout_gate_boost.png) ![](doc/layout_pgate_boost.png) ![](doc/layout_well_boost.png)

### Logic bench

The logic bench runs pulse_skip in Icarus around the behavioural model of the macro, once as RTL and once as the synthesised netlist on the kit's functional cell models with a unit delay on every flop. The model runs with its default parameters, not those fitted at a corner, since no analog corner bears on the logic's function. A reference of the loop predicts CLKP and READY at each rising edge of CLK from the comparator's decision, and every case checks the following:

- CLKP and READY follow the reference at every rising edge of CLK.
- BELOW is low at every rising edge of CLK from 5 ns after the fall of EN until the first evaluation after enable. EN holds the pump gate in reset at an earlier edge, and CLEAR follows EN through three cells.
- Each pulse of CLKC and CLKP starts with a rising edge of CLK and lasts its high time, unless EN cuts it.
- CLKC, CLKP, READY and CLEAR are never unknown once EN has been low.
- READY rises only with the model's output at 3.8 V or more, and the output stays within 3.8 to 4.2 V while READY is high.

| Case | Sequence |
|---|---|
| regulation_0u, regulation_5u | enable from 0 V at 0 and 5 uA, READY within 40 us, then 30 us of regulation with at least one pump edge |
| enable_phase | at 5 uA, EN rises 0, 1, 13, 25, 49, 50, 51, 75 and 99 ns after a rising edge of CLK, READY within 12 us each time, then a 3 us disable |
| reenable_below_low | at 5 uA, three disables of 2 us that start just after a decision to pump, each followed by re-enable (review case DR4) |
| disable_on_skip | at 5 uA, disables of 2 us and 10 us that start on a skipped cycle, each followed by re-enable (DR4) |
| no_reference | VREF at 0 V, 5 uA, two enables of 20 us with no pump edge and no rise of READY (DR4) |
| unresolved | VREF at 0 V with the comparator's latch powered up at "below", enables of 10 us with no pump edge and no rise of READY (R3.5) |

The reset test starts with every flop and latch of pulse_skip unknown, EN and BELOW unknown, and CLK unknown, running from high or running from low. It counts every unknown output from the fall of EN on, with BELOW unknown, high and low while EN is low, and then after enable. A case also fails if no output was unknown before EN fell, since it would then prove nothing.

The model's comparator clears its latch on CLEAR and holds no StrongARM decision through a disable, so a CLEAR released too early does not show around it. The RTL test (tests/test_pulse_skip.py), whose scripted comparator holds its decision through a disable, covers that case.

`signoff sim signoff/agrafe_pump.toml logic --corner tt` on commit ebb371d gave no failure and no unknown output in any case, on the RTL and on the synthesised netlist. The bench ran in about a second. The figures below are the model's, with its default parameters (Voc 5.4 V, Rout 48 kOhm, 12.5 MOhm divider).

| Figure | RTL | Synthesised netlist |
|---|---|---|
| failures, every case | 0 | 0 |
| unknown outputs, every case | 0 | 0 |
| EN to READY at 0 and 5 uA (us) | 2.89, 3.09 | 2.99, 3.19 |
| Lowest output at a rise of READY (V) | 4.001 | 4.011 |
| Output while READY is high, lowest to highest (V) | 3.988 to 4.098 | 3.987 to 4.098 |
| Pump edges with VREF at 0 V | 0 | 0 |

On a copy with the planted fault inverted_decision applied and `make` run, the same command gave 11,813 failures. With the inverted decision the RTL never pumps with VREF present and pumps on every cycle without it, and on the synthesised netlist READY rose with the output at 0.13 V.

The figures above predate the clock gate of pulse_skip. In the CI run of commit d75981a, with the gate, the logic bench gave no failure and no unknown output on the RTL and the synthesised netlist, and the planted fault inverted_decision was caught. On a patched copy of commit 5a69434, `make logic` gave 11,763 failures.

## Use

The main bench, the whole macro enabled from its DC state with 5 uA at the typical corner, which prints the start-up time and the settled output and judges the two rows that read them:

    make && signoff sim signoff/agrafe_pump.toml startup --corner tt --at iload=5e-6

`signoff sim` judges every row that a bench feeds at the load given. The steady bench at 5 uA therefore also prints a line for the no-load supply current row, which means nothing at 5 uA, and at no load it reports the efficiency rows as not measured.

The tests:

    make test

Runs outside CI, whose results are recorded in this README:

    make reversion-corners     # the reversion bench at tt, ff_hot and ff, -40 C, 1.98 V
    make crossings             # each block's shortest bench at the crossings of the ranges
    make idle-share            # each block's share of the no-load supply current at tt and ff_hot
    make model                 # the model bench at tt, ss_cold and ff_hot, in build/model
    make op-check              # the operating point of every steady and supply-step run, cut to 0.1 us
    make long-runs             # after a sign-off: long steady runs against the first window
    make comparator-tolerance  # after a sign-off: the furthest-crossing steady runs at reltol 1e-4

The pictures doc/layout_<cell>.png are generated from the drawn cells' GDS by `make layout-png`.

The logic bench and the reset test on their own, in build/logic:

    make logic

The project needs `signoff`, the sign-off tool installed on this kind of machine, besides ngspice, Yosys, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. `signoff run signoff/agrafe_pump.toml` runs every bench at the typical, slow-cold and fast-hot corners, with mismatch where the specification asks for it, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints with the project's own open items. `.ci/run` builds everything, runs the tests and the sign-off, prints the runs, total and longest seconds of each bench and the sum of all runs, and the time of the whole run (1358 s in the CI run of commit 6fd632a on 8 cores).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the levels above (pump_core, agrafe_pump) |
| rtl/ | pulse_skip in SystemVerilog |
| models/ | the behavioural model in real-number SystemVerilog |
| tb/ | the logic bench around the model and the reset test, in SystemVerilog |
| scripts/ | synthesis, the netlist converter, the measurement of the whole-macro benches, the model bench, the logic bench, the logic flow, the corner and supply-share runs, the layout pictures |
| layout/ | Magic Tcl scripts of the drawn cells |
| flow/ | configuration and constraints of the stock OpenROAD flow for pulse_skip |
| benches/ | ngspice decks, and in model/ the model bench's own decks and its Icarus sweep |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests, their inputs (cases/) and the planted faults (faults/) |
| doc/ | design review, design failures, pictures of the drawn cells |
