Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and
the plan and worked failing cases through it by hand. A second reading of the plan and the
requirements added case R2.1. Each row below names the failing case, its severity, what was done,
and the bench, row or run that covers it. Figures are from the schematic with estimated wire
loads and, from R3.1 on, with the parasitic bipolars in every bench, except where a row names the
extracted cells. A run named "sign-off" is the `signoff run signoff/agrafe_pump.toml` of the CI run
of commit 0cfb1cf on 2026-12-23 unless another commit is named; a run named "signoff sim" is one
bench at one corner, as given.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Probes at the stage terminals count the displacement charge of junctions, overlap and
       wells as reversion, 5 to 7% of the forward charge at tt, and hide a real fault.
     - serious
     - pump_stage brings each switch lead and each well out as its own port. The reversion
       bench probes every switch lead, integrates the reverse part of each switch current over
       whole cycles, and reports the worst switch. The terminal figure is printed beside it.
     - Row reverse_charge (reversion.reverse_pct) at tt in the sign-off run, with
       reversion.reverse_terminal_pct printed beside it. The planted fault stage1_boost_phase
       must fail the same row.
   * - DR2
     - A fixed gap between phases lets a switch turn on while its flying node still moves,
       about 20 times the reversion allowance.
     - serious
     - clock_gen starts each edge only when finish detectors on the final buffer outputs see
       the previous phase at its rail.
     - Project rows clock_prev_low, clock_prev_high, clock_sequence_rise and
       clock_sequence_fall (clock_gen bench) at every corner in the sign-off run. `make
       reversion-corners` on commit df3f495 ran the reversion bench at tt (0.67%), ff_hot
       (0.81%) and ff, -40 C, 1.98 V (0.84%).
   * - DR3
     - A deep n-well tied to the stage output forms an n+ / p-well / deep n-well transistor
       that returns charge from the output, unseen by the MOSFET models.
     - serious
     - Each stage's deep n-well and p-well are tied to its input. pump_core places the kit's
       npn_05v5 at every NMOS drain, collector on the deep n-well, in every bench (R3.1).
     - Every row of the sign-off run carries the npn. The steady bench prints fwd_pwell_flying:
       a flying node drops up to 0.76 V below its p-well between the fall of its phase and
       the rise of its boosted gate, and the npn recharges it from the stage input, which is
       where that charge comes from anyway.
   * - DR4
     - A stale comparator decision after a disable lets READY rise before the output is back in
       regulation, or with VREF missing.
     - serious
     - pulse_skip keeps the pump gate shut until the first evaluation after the synchroniser
       releases, and sets READY only on an edge blocked by a fresh decision after an edge has
       passed. Since R3.5 it also clears the comparator's SR latch until that evaluation.
     - Project row ready_level (sequence.vout_at_ready, at least 3.8 V) at tt in the sign-off
       run, after a 2 us and a 10 us disable at 5 uA. The RTL test tests/test_pulse_skip.py
       holds BELOW high through a disable and runs 20 us with BELOW low. Row logic_bench
       (logic.failures) runs pulse_skip around the model, as RTL and as its synthesised
       netlist, with BELOW held low across re-enables, disables of 2 and 10 us that start on a
       skipped cycle, and 20 us with VREF at 0 V. The planted fault inverted_decision must fail
       the same row.
   * - DR5
     - Narrow divider units give about 35 mV of ratio error at 3 sigma.
     - minor
     - Units are 0.69 um wide.
     - Row vout_mean with 10 mismatch samples at every corner in the sign-off run; the divider
       bench prints the ratio.
   * - DR6
     - The ripple budget used the nominal MIM capacitance at ff_hot.
     - minor
     - Budgets use the corner capacitance.
     - Row ripple at ff_hot at 0, 2.5 and 5 uA in the sign-off run.
   * - DR7
     - Start-up was estimated from 1.2 V, not from the disabled DC state.
     - minor
     - The startup bench starts from the operating point with EN low.
     - Row startup_time at every corner in the sign-off run.
   * - DR8
     - The CPU plan undercounted the runs.
     - minor
     - Steady runs preset every node of the pump core where a burst leaves it, so the window
       starts at the first burst, and no-load runs last 32 us, which held two to seven whole
       ripple periods in every run. The start-up, sequence and supply-step runs hold only the
       settling and windows that their figures need.
     - CI prints the time of each bench after the sign-off run. In the CI run of commit
       c2cc3c9, with the four pump cells extracted, the sign-off took 2127 s on 8 cores and
       the whole CI 37 minutes; the 69 steady runs took 10263 CPU seconds and the sequence
       run 592 s. The CI run of commit 30aa018, with 40 us no-load runs from the second
       burst, had taken 2644 s and 45 minutes.
   * - DR9
     - With EN high while VDD ramps, the flags and READY start in any state.
     - minor
     - EN must be held low while VDD ramps and until VREF is valid (README and datasheet). Every
       flop and latch of pulse_skip clears on EN low.
     - tests/test_pulse_skip.py starts every flop unknown and checks that EN low gives every
       output a known level, on the RTL and on the synthesised netlist. Row logic_reset
       (logic.unknown_outputs) does the same in the sign-off run, with CLK unknown, running
       from high and running from low.
   * - R2.1
     - The mean output, ripple and efficiency rows call for extracted transistors, yet a
       configuration of kind models judges schematic pump_stage and gate_boost, so wiring
       capacitance on the 80 fF boost nodes could cost gate drive at ss_cold unseen, and a
       layout fault has no LVS to catch it.
     - serious
     - pump_stage, gate_boost, pgate_boost and well_boost are drawn in Magic Tcl. Each has a
       configuration of kind analog (DRC, LVS, capacitance extraction, one row of its own), and
       its extracted netlist replaces the schematic in every bench at every corner, mismatch
       included. The boosted NMOS gate at ss_cold reads 1.29 V above VIN on the extracted
       gate_boost. Extraction raised the reverse share at tt from 0.81% (signoff sim with the
       schematic pump_stage) to 1.45%. By a hand estimate about half of the rise is the
       displacement current of the drawn coupling of each flying node to its switch terminals
       (0.31 fF to INA, 0.45 fF to OUTA), and the rest was not traced.
     - The four analog sign-offs of a CI run of commit 74a6013, and the whole-macro sign-off
       of the CI run named in the README. signoff sim reversion at tt for the two reverse
       shares. The planted layout fault layout_contact is caught by LVS in
       signoff/well_boost.toml.

   * - R3.1
     - The output PMOS drain junctions carried much of the delivered charge. With the n-well on
       the output each lifted node clamped 0.8 to 1.15 V above it, and with the kit's vertical
       PNP at each drain 2.1 uA, 43% of the load, went into the substrate at ff_hot.
     - serious
     - pump_core places pnp_05v5 at every PMOS drain and npn_05v5 at every NMOS drain, so every
       bench carries them. Each stage's PMOS sit on a well rail from its own doubler
       (well_boost), their gates are driven from a second doubler referenced to the stage output
       (pgate_boost, phases RA and RB), and V1 has a 2 pF reservoir.
     - Every binding row at every corner of the sign-off run, mismatch included. The steady
       bench prints substrate_pct (at most 0.22% of the delivered current), fwd_pdrain_nwell
       (at most 0.14 V) and fwd_first_lift at every corner and load.
   * - R3.2
     - ff leakage at 105 C, mostly in clock_gen, took 6 points of efficiency at ff_hot.
     - serious for margin
     - The inverter and buffer PMOS of clock_gen are hvt, and the lvt PMOS of its high finish
       detectors are 0.5 um long. clock_gen at rest fell from 5.05 to 0.35 uA at ff, 105 C.
     - `make idle-share` on commit 0cfb1cf (table in the README); row efficiency at ff_hot
       (46.6% in the sign-off run).
   * - R3.3
     - The separate npn run came from an older circuit and had no PNP.
     - minor
     - The npn and pnp are in every bench, so `make dr3` and its script are gone.
     - The sign-off run.
   * - R3.4
     - The reversion corner run copied the main configuration.
     - minor
     - scripts/corner_runs.py derives its configuration from signoff/agrafe_pump.toml, keeping
       the cells, the simulator options and the benches as they are there.
     - `make reversion-corners` and `make crossings` on commit 0cfb1cf (README).
   * - R3.5
     - With VREF at 0 V the StrongARM never resolved, the SR latch kept BELOW high from power-up
       and the first unresolved evaluation counted as fresh, so the pump ran 15 cycles at tt and
       READY rose with VOUT near 1.7 V.
     - serious
     - pulse_skip drives CLEAR, the inverse of the fresh-decision flag, to the comparator, whose
       SR latch is an AOI21 on which CLEAR holds BELOW low even against a decision held on its
       set input.
     - Project rows no_reference_edges and no_reference_ready (VREF at 0 V, 5 uA, at most 0 each)
       at every corner of the sign-off run. Before the fix the same bench gave 15, 29 and 7 pump
       edges and one READY rise at tt, ss_cold and ff_hot. The logic tests cover unresolved
       evaluations, with and without a held decision. Row logic_bench runs the model's
       comparator unresolved after enable, with its latch powered up at "below".
   * - R3.6
     - With the well at or above the source, start-up at ss_cold would miss 12 us with the PMOS
       gate on the stage input.
     - serious
     - pgate_boost drives each PMOS gate to about 0.94 VDD below the stage output.
     - Row startup_time at ss_cold (5.71 us in the sign-off run); the start-up bench prints
       pgate_depth, gate_boost and well_rail for each stage.
   * - R3.7 to R3.10
     - A well held on a capacitor and charged through the junctions ends above the peak after
       start-up and after a supply step down, and follows the output down in a long disable.
     - serious (R3.7, R3.8), minor (R3.9, R3.10)
     - Not built. The well rails come from their own doublers, which follow the peak both ways.
     - Rows startup_time and regulation at every corner, function_typical and ready_level at tt,
       and the project row supply_step_vout at ss_cold (1.62 to 1.98 V and back at 5 uA).
   * - R3.11
     - With the n-well on the output the drain junction clamps every lift, whatever the gate does.
     - serious
     - Each stage's n-well is on its well rail.
     - fwd_pdrain_nwell and substrate_pct of the steady bench at every corner and load.
   * - R3.12
     - Without a capacitor of its own V1 dips while stage 2 draws from it, and the stage-1 drains
       rise above their well.
     - serious
     - A 2 pF MIM reservoir on V1, and stage 1 on its own well rail.
     - As R3.11, for the stage-1 nodes.
   * - R3.13
     - A gate-boost capacitor of 71 fF against 20 fF of load gains almost nothing.
     - serious
     - The pgate_boost and well_boost capacitors are 100 fF, seven to eight times their nodes.
     - pgate_depth and well_rail of the start-up bench at every corner.
   * - R3.14
     - The phase table described the old PMOS gates, so a boosted MPA would conduct while A
       falls.
     - serious (as written)
     - RA is the complement of QB and RB of QA, one buffer later, and PA falls only once a finish
       detector sees RA high (PB once RB is high). Stage 2 exchanges RA and RB.
     - Row reverse_charge at tt; project row clock_prev_high, which includes the RA and RB levels
       when PA and PB start to fall, at every corner.
   * - R3.15
     - A substrate share of the load is undefined at no load.
     - minor
     - substrate_pct is a share of the current delivered to the output, the load plus the divider
       current read through the top divider unit.
     - The steady bench at 0 and 5 uA.
   * - R3.16
     - Two more doublers cost switching energy.
     - minor
     - Their capacitors are sized to their node loads.
     - Rows efficiency (every corner) and efficiency_stretch (tt) in the sign-off run.
   * - R3.17
     - A bleed on the well rail would empty it during a long skip.
     - serious
     - No bleed. The well_boost PMOS conduct both ways.
     - fwd_first_lift of the steady bench at no load, every corner.
   * - R3.18
     - Cross-coupled NMOS in well_boost conduct from a lifted node to the input while PA and PB
       are both high.
     - serious
     - The well_boost NMOS gates take the boosted gates GA and GB.
     - reverse_well_pct of the reversion bench, and fwd_pdrain_nwell.
   * - R3.19
     - The reversion bench would miss the new phases.
     - minor
     - The bench carries every auxiliary doubler, the reservoir and the bipolars, and probes the
       well_boost NMOS. Their reverse charge is printed against the forward charge of the main
       input switch on the same side (reverse_well_pct), because they pass almost no net charge.
     - reverse_well_pct (1.26% at tt in the sign-off run).
   * - R3.20
     - A supply step during a skip lifts one node above its rail once.
     - minor
     - Accepted.
     - fwd_after_step of the supply-step bench at ss_cold (0.37 V in the sign-off run).


Review of the signed-off macro and of the hard-macro plan
---------------------------------------------------------

The macro signed off at commit c3b6cd3 was read again from its netlists, benches and waveforms,
and the plan for the hard macro was read for faults between its steps. In these rows a run named
"sign-off" is the `signoff run signoff/agrafe_pump.toml` of the CI run of commit 6fd632a with the
four pump cells extracted, and the other runs name their commit. Cases R4.3 to R4.5, R4.11 and
R4.12 concern blocks that are not drawn yet, and are covered when the divider, the pump core and
the top level are drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The clean-clone CI took 36 to 45 minutes before the rest of the macro was drawn, against
       an aim of 30, and the 78 us sequence run took 617 s alone at the end of the rows.
     - serious
     - No-load steady runs stop at a burst start counted by an observer in the bench, and their
       window is the first period that the loop starts; loaded runs hold ten ripple periods; the
       model bench's 5 uA run holds three; the supply levels last 5 us; the sequence run starts
       its output at 3.0 V with the load drawn from the start and stops at its last burst start;
       every simulation of the macro solves with KLU. Each lever was run beside the deck before
       it (README, "Sign-off time").
     - The CI run of commit 6fd632a: whole run 1358 s (22.6 minutes) on 8 cores, longest run
       264 s (sequence), sum of run seconds 7861 s. With no deck changed this machine's sum of
       run seconds varied by 1.6 times between the CI runs of commits d75981a and ab9c94b, and
       the slower one missed the aim (README, "Sign-off time").
   * - R4.2
     - A one-period window that opens at a fixed preset reads about half of a sample's offset,
       and the 5 uA window drifted upward as the comparator's kick relaxed through the divider.
     - serious
     - FB starts 4 mV below the divider's ratio, where the kick leaves it once the comparator
       clocks, and with no load V1 starts 20 mV over the midpoint of VDD and VOUT, where a burst
       finds it after a long skip. The no-load window is the first ripple period that the loop
       starts after a skipped decision, and a loaded window holds ten periods.
     - `make long-runs` (README, "Long runs"): the first window against one 50 us later at each
       corner, 0 and 5 uA, nominal and the samples of highest and lowest mean; 17 of 18 agree,
       and ff_hot, 5 uA, sample 2 reads 9 mV more ripple in its first window (pending item
       comparator_tolerance).
   * - R4.3
     - Once the divider and the core are drawn, divider_tap and stage1_boost_phase patch
       schematics that no bench simulates, and the steady bench's probe of a divider resistor
       current fails on the renumbered devices.
     - serious
     - Open until the divider and the core are drawn: each circuit fault will patch the layout
       script and the schematic together, and the divider current will come from node voltages.
     - Pending items divider_layout and pump_core_assembly.
   * - R4.4
     - A drawn core either loses the per-switch reversion probe or fills it with wiring charge.
     - serious
     - Open until the core is assembled: the leads stay ports of the stage cells.
     - Pending item pump_core_assembly. R4.9 gives each lead's coupling today.
   * - R4.5
     - An extracted top level has no nodes for the parasitic bipolars.
     - serious
     - Open until the top level is drawn: agrafe_pump stays the simulated netlist with the
       bipolars beside the drawn core.
     - Pending item top_level_layout.
   * - R4.6
     - ngspice drops the temperature coefficients of res_xhigh_po, so the divider current at
       ff_hot read 0.3955 uA where the kit's coefficients give about 0.44 uA.
     - minor
     - The divider bench scales the simulated current by the body coefficients of the kit's model
       card (tc1 -1.47e-3/K, tc2 2.7e-6/K2 about 25 C) at the corner's temperature, and prints the
       simulated current beside it.
     - Row divider_current in the sign-off: 0.440 uA at ff_hot.
   * - R4.7
     - The first pump edge after a disable lifts a flying node about 0.9 V over its well rail for
       a few ns, and the PNPs send that charge into the substrate at every enable.
     - minor
     - The start-up bench prints fwd_enable_to_ready and substrate_charge_pc. Not mended after
       three attempts in trial decks at tt (doc/failures.md): rails held at VDD while disabled
       (0.90 V), a 600 fF kick capacitor on each rail (0.77 V at the well_boost nodes), and a
       soft start of the phases in the clock driver (0.71 to 0.83 V). The well_boost rail switch
       conducts only above about 0.8 V of swing, and a disabled rail rests 0.6 V under its stage
       input. RA and RB resting high while disabled would keep the PMOS-gate nodes within
       0.11 V. During start-up a flying node also stands up to 0.92 V under its p-well at tt,
       where the NPN draws from the deep n-well (start-up run of commit 5f687b0).
     - Start-up bench in the sign-off, at tt, ss_cold and ff_hot: 0.92, 0.97 and 0.78 V, and
       0.51, 0.54 and 0.46 pC. Pending item first_lift_bias.
   * - R4.8
     - With EN low and CLK running the macro drew 1.09 uA at tt, from the clock inputs of
       pulse_skip held in reset.
     - minor
     - The kit's integrated clock gate behind the CLK input buffer stops the clock of every flop
       and latch while EN is low. Its latch follows EN only while CLK is low, so every gated pulse
       is a whole high time of CLK.
     - The disabled bench at tt and ff_hot (README, "Supply current while disabled"); the
       sequence bench prints disabled_current for both disables; the logic bench's enable_phase
       case on the RTL and the netlist.
   * - R4.9
     - Reversion rose from 0.82% to 1.45% at tt when the cells were drawn, half of it untraced.
     - minor
     - Traced switch by switch: pump_stage alone gives the whole rise, all of it displacement
       current through drawn couplings of each lead to its boosted gate wire (0.64 and 0.59 fF)
       and to its flying node (0.31 and 0.45 fF, 0.28 fF of it inside the switch). With those
       couplings taken out of the netlist the shares equal the schematic's. The gate wires now
       leave the cell outside their leads with a well wire between them (0.14 and 0.18 fF).
     - Row reverse_charge in the sign-off (1.27% at tt); the analog sign-off of pump_stage.
   * - R4.10
     - A preset at the nominal trip still halves the offset of a sample that trips above it.
     - serious
     - A burst start bounds the no-load window only after at least 1 us of skipped cycles,
       counted from the start of the run for the first, so neither the burst that the first
       decision starts (0.41 us into the run at tt, 0.51 us at ss_cold) nor the climb of a
       sample to a higher trip point opens the window.
     - `make long-runs` with the samples of highest and lowest no-load mean at every corner.
       Sample 1 at ss_cold read 4.0518 V and 66.9 mV with the window opened at 0.45 us and
       4.0589 V and 32.6 mV with the 1 us rule, against 4.0600 V and 33.0 mV 54 us later.
   * - R4.11
     - Leads joined inside a stage cell short its ports.
     - serious
     - The leads stay separate ports of pump_stage, to be joined in the core's wiring.
     - The reversion bench prints a share for every lead (share_s1ina to share_s2outb).
   * - R4.12
     - The assembled core and the whole macro cannot pass LVS against the simulated netlists.
     - serious
     - Open until the core and the top level are drawn: the bipolars will move to a subcircuit
       of their own beside the drawn core.
     - Pending items pump_core_assembly and top_level_layout.
   * - R4.13
     - The bench timing table could not see the command benches.
     - serious
     - scripts/bench_times.py times every run folder from its first input to its last log and
       prints the sum of all runs; the model bench prints the time of each of its decks.
     - The CI run of commit 6fd632a lists model with three runs, flow and logic with one each.
   * - R4.14
     - A split sequence run would leave the locked main-function row judging one part.
     - serious
     - The sequence stays one deck: enable, the 2 us disable that starts on a skipped cycle, the
       10 us disable, both re-enables, and the load step down and up again, in 37 us.
     - Row function_typical in the CI run of commit 6fd632a, five windows from 3.994 to
       4.018 V; the sequence run took 264 s.
   * - R4.15
     - pulse_skip's kit cell netlists carry no junctions or wiring, so every supply-current and
       efficiency figure reads low.
     - minor
     - None yet. The README and datasheet say so and give the stretch as not met.
     - No project bench measures it.
