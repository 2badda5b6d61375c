Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and
the plan and worked failing cases through it by hand. A second reading of the plan and the
requirements added case R2.1. Each row below names the failing case, its severity, what was done,
and the bench, row or run that covers it. Figures are from the schematic with estimated wire
loads. A run named "sign-off" is the `signoff run signoff/agrafe_pump.toml` of CI; a run named
"signoff sim" is one bench at one corner, as given.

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
       reversion-corners` on commit 3c93bcf ran the reversion bench once at ff_hot (1.29%,
       s1outb) and at ff, -40 C, 1.98 V (1.34%, s1outa).
   * - DR3
     - A deep n-well tied to the stage output forms an n+ / p-well / deep n-well transistor
       that returns charge from the output, unseen by the MOSFET models.
     - serious
     - Each stage's deep n-well and p-well are tied to its input, and the PMOS n-well to its
       output.
     - The steady bench prints fwd_pdrain_nwell and fwd_pwell_flying at every corner of the
       sign-off run. `make dr3` runs the steady bench at tt and ff_hot, 0 and 5 uA, with and
       without an npn_05v5 at each flying-node diffusion; its results are in the table below.
       The PMOS drains still rise 0.5 to 1.05 V above their n-well between the lift of a
       flying node and the turn-on of its output switch (CI run of commit 2a19a69), which
       the plan accepts as short.
   * - DR4
     - A stale comparator decision after a disable lets READY rise before the output is back in
       regulation, or with VREF missing.
     - serious
     - pulse_skip keeps the pump gate shut until the first evaluation after the synchroniser
       releases, and sets READY only on an edge blocked by a fresh decision after an edge has
       passed.
     - Project row ready_level (sequence.vout_at_ready, at least 3.8 V) at tt in the sign-off
       run, after a 2 us and a 10 us disable at 5 uA. The RTL test tests/test_pulse_skip.py
       holds BELOW high through a disable and runs 20 us with BELOW low. The logic bench
       around the model is not built yet and is listed in signoff/pending.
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
     - No-load steady runs preset V1 and the output near their regulated levels and run 40 us,
       which holds two whole ripple periods after the first burst at every corner.
     - CI prints the time of each bench after the sign-off run. In the CI run of commit
       2a19a69 the sign-off took 1679 s on 8 cores, of which the 69 steady runs took
       9247 CPU seconds and the sequence run 528 s.
   * - DR9
     - With EN high while VDD ramps, the flags and READY start in any state.
     - minor
     - EN must be held low while VDD ramps and until VREF is valid (README and datasheet). Every
       flop and latch of pulse_skip clears on EN low.
     - tests/test_pulse_skip.py starts every flop unknown and checks that EN low gives every
       output a known level, on the RTL and on the synthesised netlist. The reset test in
       the sign-off run comes with the logic bench and is listed in signoff/pending.
   * - R2.1
     - The mean output, ripple and efficiency rows call for extracted transistors, yet a
       configuration of kind models judges schematic pump_stage and gate_boost, so wiring
       capacitance on the 80 fF boost nodes could cost gate drive at ss_cold unseen, and a
       layout fault has no LVS to catch it.
     - serious
     - Not built yet. When pump_stage and gate_boost are drawn, they get a configuration of
       kind analog (DRC, LVS, extraction), and their extracted netlists replace the schematics
       in the steady bench for vout_mean, ripple and efficiency at every corner.
     - Listed in signoff/pending until the layout exists.

DR3 parasitic bipolar run
-------------------------

`make dr3` on 2026-12-23, steady bench, schematic, no mismatch. It ran on the work tree of
commit 29aa863 with reltol=1e-4 added to the simulator options, before CLK was buffered into
pulse_skip, and has not been run again on the present circuit. The npn_05v5 device (1 x 1 um
emitter) stands for the 3 x 0.6 um drain of each input switch, with its collector on the deep
n-well and its base on the p-well. With the parasitic device the output and the supply current
move by no more than the spread between runs of a different burst pattern (at most 1.3% of the
supply current), so no return of charge from the outputs shows at this resolution.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - vout_mean (V) plain / with npn
     - supply_current (uA) plain / with npn
     - efficiency_pct plain / with npn
   * - tt
     - 0 uA
     - 4.016 / 4.016
     - 3.00 / 3.01
     - n/a
   * - tt
     - 5 uA
     - 3.995 / 3.995
     - 19.77 / 19.51
     - 56.1 / 56.9
   * - ff_hot
     - 0 uA
     - 4.035 / 4.035
     - 8.33 / 8.34
     - n/a
   * - ff_hot
     - 5 uA
     - 4.016 / 4.015
     - 24.74 / 24.75
     - 41.0 / 41.0
