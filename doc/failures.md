# Design failures

Each entry is a failure met while the macro was built, with its cause and the fix.

## Divider tap lagged the output during start-up

FB fell 61 mV behind VOUT on a 0.42 V/us ramp, which is about 200 mV at the output and would have let the output overshoot at start-up. The poly-to-substrate capacitance of the string (about 13.5 fF a unit) and the comparator gate were not compensated. A 97 fF trim capacitor across the top section brought the lag under 5 mV at every corner.

## Latch clear lost in synthesis

Read through read_slang, the asynchronous clear of the two clock-gate latches became gate logic on the latch enable, which mapped to an lpflow isolation latch. The RTL is read with `read_verilog -sv`, which keeps the clear as an asynchronous reset and maps it to dlrtn, and the lpflow and probe cells are excluded from mapping.

## Tie cell rejected by the netlist converter

The converter refused the open LO pin of the tie cell. The JSON netlist now carries the blackbox of every kit cell in use, and an unconnected pin is accepted only where that blackbox says it is an output.

## Logic test missed a removed fresh-decision flag

The stale-decision case let BELOW return to 0 before the disable, so a design without the fresh-decision flag still passed. The case now holds BELOW high through the disable.

## Comparator decisions wrong by 60 mV in the whole macro

In the first closed-loop runs the comparator said "below" with FB 65 mV above VREF in one run and "above" with FB 37 mV below it in another, so the output regulated anywhere from 3.84 to 4.22 V. The comparator bench, run with a tight tolerance, showed 2 mV of offset. The cause was trapezoidal integration, which rings at the regeneration of the StrongARM latch when the time step is a few nanoseconds. Every simulation now integrates with Gear, and the trip point in the macro came back to within 1 mV of VREF.

## Synchroniser flop lost its data at ff_hot

At ff_hot, in one mismatch sample of ten, the second flop of the enable synchroniser let its master latch fall back at the clock edge, so the pump never started and the output fell to 2.7 V. With a 2 ns maximum step two samples of five failed, and with a 0.5 ns step or reltol=1e-4 the sample passed, so the flop sat on the edge of a race that the time step decided. The flops took the CLK pin directly, with its 1 ns edge through the source impedance, and mismatch spreads the thresholds of their clock inverters. CLK now enters pulse_skip through a clkbuf_2, and all ten samples at ff_hot pass at the 5 ns step. A tighter tolerance was tried first and dropped, because it doubled the run time and made the start-up bench fail to converge at ss_cold.

## Start-up bench stopped at the first pump edge

At ss_cold the start-up run stopped 0.3 us after enable with a time step too small at V1. With EN low the ideal 5 uA sink pulled the output to -1.8 V at the operating point, since no junction of the macro clamps VOUT to the substrate, and the first pump edge then drove the stage nodes far below ground. The start-up bench now draws its full load only above 0.2 V, and the disabled output rests at 0 V with V1 at 0.79 V.

## False supply current from the p-well diode model

The kit's pw2dn diode has a series resistance of 9e-10/area ohm, so rounding put 1.7 to 35 uA of false current on every source that feeds the well. The diode was removed, because the p-well and deep n-well of each stage are tied together. The deep n-well to substrate diode stays.

## Reversion through the first-cut PMOS

With 16 um PMOS switches the stage-1 output switches reversed 2.2% of their forward charge. V1 is a small node, and junction and gate coupling lifted it by about 0.17 V on each rise of a main phase, which then flowed back through the PMOS as it turned on. The PMOS were cut to 3 um and the NMOS to 3 um, which gave 1.07% at tt while the output resistance at ss_cold rose by only 1%.

## Comparator hysteresis and offset

The SR latch sat directly on the StrongARM outputs, and its gates loaded the two sides unequally depending on the stored decision, which gave over 10 mV of hysteresis. Each latch output now drives two equal inverters before the SR latch. With 1 pF on INN the reference took about 11 mV of kickback against about 5 mV on FB, for 5.7 mV of offset. The INN decoupling was raised to 2 pF, which matches the capacitance at FB, and the offset fell to 2 mV.

## Clock driver sequence too slow

With L=4 pull-ups in the finish detectors the four-edge sequence took 13.4 ns at tt on the capacitor stand-in load. L=1 made it fast but cut the margin of the previous-phase level at ff_hot. L=2 with the output NMOS widened from 6 to 8 um gives 6.8 ns at ss_cold with the pump as load.

## Ripple inflated by the first burst

At ff_hot with no load the first burst after the presets lifted the output by 147 mV, because V1 was preset 0.14 V above its regulated level, and the ripple read 154 mV. The steady window now starts at the second burst, and V1 is preset near its regulated level.

## Pump ran with VREF missing

With VREF at 0 V the StrongARM never resolved, so the SR latch kept the state it powered up in, BELOW high, and the first unresolved evaluation still counted as a fresh decision. The pump ran 15 cycles at tt and READY rose with VOUT near 1.7 V. pulse_skip now drives CLEAR until the first evaluation after the synchroniser releases, and the SR latch is an AOI21 on which CLEAR holds BELOW low even against a decision held on its set input, so an evaluation that does not resolve leaves the pump stopped. A CLEAR released with the synchroniser was not enough: a "below" decision held through a disable then set BELOW at re-enable with VREF missing.

## Efficiency at ff_hot fell to 37.8% with the well rails and gate doublers

With the parasitic bipolars, the well rails, the PMOS gate doublers and the RA and RB buffers in place, the efficiency at ff_hot and 5 uA fell from 41.7% to 37.8%, 2.8 points above the limit, while the PNPs took almost nothing. Most of the supply current at ff_hot was leakage of clock_gen (5.96 uA of 9.42 uA at no load): its standard PMOS of L=0.15 that rest off leaked about 100 nA/um at 105 C, and the lvt PMOS of its high finish detectors 2.4 uA. The inverter and buffer PMOS are now hvt and the detector PMOS 0.5 um long, which brought the no-load current at ff_hot to 4.7 uA and the efficiency to 46.6%. The detector trip points moved down by 5 to 7% of VDD, which the clock rows do not notice.

## Reversion bench measured a start-up after the clock driver change

After the clock_gen leakage change the operating point of the reversion bench failed every stepping method at tt, and ngspice fell back to a transient operating point that drops the presets. VOUT started at 0.03 V instead of 5.1 V, and the bench reported 0.09% on a start-up with about 4.5 times the forward charge, which passed. The bench now gives the operating point more iterations and gmin steps, and it prints no reverse_pct when VOUT did not start at its preset, so such a run fails. The steady and supply-step measurements make the same check.

## Well-rail NMOS read 100% reverse charge

The first reversion run with the well_boost NMOS probed reported 100% for them, because they pass almost no net charge and only exchange the recharge of their own nodes with the input. Their reverse charge is now taken against the forward charge of the main input switch on the same side, about 1.3%, and printed beside the row's figure.

## Reversion bench lost its presets at ff_hot

At ff_hot the operating point of the reversion bench failed direct iteration, gmin stepping and source stepping, so ngspice fell back to a transient operating point and VOUT started at 0.02 V. More iterations, more gmin steps, a 1 TOhm shunt on every node and a start from the initial conditions alone did not help. The singular pivots named the NPN on the boosted gate nodes, which were preset together with the flying and well nodes. The bench now presets only VOUT and V1 and lets the small nodes take their operating point under them. It then holds its presets at tt, ff_hot and ff, -40 C, 1.98 V, and gives 0.67% at tt against 0.62% with every node preset.

## Stock flow rebuilt the pulse-skip netlist

The first run of the stock OpenROAD flow on the synthesised pulse_skip removed its five port and clock buffers and inserted seven clkbuf_8 and two clkbuf_1, so the routed netlist was no longer the one that the transistor benches simulate. Marking every cell and net dont_touch then stopped the clock tree builder, which must rewire the flops' clock pins. The flow now keeps every cell and net, shows the tree builder a virtual clock (the eleven clock sinks hang on the synthesised clkbuf_2 and need no tree), restores the real constraints after it, and skips antenna repair. The flow script fails when the routed netlist differs from the synthesised one in any logic cell.

## First drawing of pump_stage failed the well and via rules

The first layout script gave 50 errors in Magic's full rules. The p-well taps of the two input switches stood 0.8 um from the inner edge of the deep n-well's ring, under the 0.825 um that an MV tap needs from a low-voltage n-well, and the n-well of the output switches stood 4.44 um from the deep n-well, under the 4.5 um of nwell.7. Via pads were no larger than their vias. Abutting the two p-well tap rings then left their implant edges 0.66 um apart (hvntm.2). The tap rings now stand 0.28 um apart, the deep n-well is 8.9 by 8.8 um, and every via has its own pad.

## Thin thick-oxide strip above the output switches

With Magic's rules clean, the kit's KLayout deck found a 0.54 um strip of the thick-oxide layer (hvi.1) on the top side of the substrate ring. In the GDS that Magic wrote, the layer of the ring merged with that of the n-well on three sides, but on the top side a 0.73 um gap separated them. That side now stands 0.82 um from the n-well instead of 1 um, and the two merge there too.

## Layout script placed its capacitors twice

A second run of the script in the same folder loaded the pump_stage.mag of the first, and Magic refused to place the capacitors on their copies. The script now deletes its own .mag files before it draws.

## Gate boost stuck after a start from the presets alone

The first stage bench started its transient from the presets with uic. The phases then started at 0 V while GB was preset to twice VDD, as for QB high, so the boost capacitor held 3.2 V instead of VDD. At ss_cold GB then swung between 3.4 and 4.8 V and GA between 1.0 and 2.2 V for the whole 4 us run, since GA never rose far enough above VDD to turn on the reset transistor of GB, and V1 settled at 2.2 V instead of 3.2 V. The bench now starts from the operating point, which gives V1 the same average over the second and third microseconds at every corner, and it refuses its figure when they differ by 1 mV or more. The gate_boost pair did not recover within the run from a capacitor charged well above VDD.



## Pump charge read 7% low at coarse time steps

The first pump-core deck of the model summed the sampled supply currents with a trapezoidal measure. At a 5 ns maximum step the core's supply charge came out 9% below the charge delivered to the output, which the two stages in series cannot do. Gear integration computes the currents from charges by its own formula, and a trapezoidal sum of them does not conserve charge. Each supply and output current is now integrated on a 1 pF capacitor by a current-controlled source, which the simulator integrates like the circuit, and the core's charge equals the delivered charge within 0.01% at a 1 ns step.

## Integrators of the model decks started at a false operating point

In the first loop and pump-core decks of the model the charge integrators had a 1 TOhm resistor as their only DC path. The operating point of the regulation loop holds the StrongARM at its metastable balance with both outputs at 1.04 V, where it draws 40 uA at tt and 116 uA at ff_hot until the first clock edge, so the integrators started at up to 4e7 V and the charges were read as differences of huge numbers. An .ic on the integrators did not help in the pump-core deck, whose operating point falls back to a transient one that drops every preset. A switch now holds each integrator at zero for the first 10 ns.

## Comparator trip point depends on how long it has clocked

The model deck first read the trip point 6.1 mV below VREF at tt, where the comparator bench gives -2.1 mV. Both are right for their moment. Each reset of the StrongARM kicks the high-impedance tap by about 8 mV, and the tap's mean relaxes through the divider with its 5.5 us time constant, so the tap stands 8.1 mV above its DC value at the first evaluation after an operating point taken in evaluation, and 4.4 mV after 25 us of clocking (a 25 us run at tt with the tap held 5 mV above and below VREF). VREF recovers within 20 ns through its 10 kOhm and 2 pF and stands 0.8 mV high at each evaluation. The long-run trip point is therefore about -3.6 mV at tt. The comparator bench takes its rising trip at 3.75 us and its falling one at 11.65 us, from an operating point taken in reset, and averages two different states. The model deck reads the trip point 1 to 2.5 us after the comparator starts from an operating point in evaluation, as the whole-macro benches start, and the model then matches the 10 us transistor run within 0.2%. In long operation the output sits about 8 mV higher than the model says.

## Shared tap rings of the gate_boost NMOS pair

With the two NMOS of gate_boost placed so that their p-well tap rings shared the inner side, their thick-oxide implants came 0.66 um apart against the 0.7 um of hvntm.2. Moving them until the rings merely touched put the two rows of tap contacts and their local interconnect 0.12 um apart against 0.17 um. The rings now stand 0.28 um apart, which clears the tap spacing as well. The PMOS pair of pgate_boost has no such implant and keeps a shared ring.

## Via stack too close to the boost capacitor

The first placement put the metal 3 of each via stack 0.4 um from the capacitor's bottom plate, which met the metal 3 spacing but not the 1.34 um that Magic's full rules ask between a MIM top plate and unrelated metal 3 (capm.11). The stack's metal 3 was also below the 0.24 um² minimum area. Each capacitor is now placed 1.34 um from its stack, and the stack carries a 0.6 x 0.5 um metal 3 pad.

## Boost levels read on the falling phase

The first gate_boost bench read each boosted gate when its phase had fallen to 90% of VDD. By then the gate had already followed the phase down by about 10% of its swing, so the level read 1.16 V at ss_cold instead of 1.29 V, and the reset level, read at 10% of the rising phase, showed a false 0.6 V at tt. Both are now read at the edges of CLKP, before the clock driver moves any phase.

## Cell benches lost their presets at tt

At tt the operating point of the gate_boost bench failed gmin and source stepping and fell back to a transient one, which dropped the presets, so VOUT started at 0.94 V and V1 at 1.38 V. More iterations and gmin steps did not help, and starting from the presets alone stopped at the first step with a time step too small in a parasitic PNP. The output is now held at 4.0 V by a source through 1 kOhm, from which V1 and the well rails settle within the first microsecond, so the figures no longer rest on the presets.

## First well_boost layout failed DRC

The first drawing dropped the top plate of each boost capacitor to met3 and met2 0.4 um below the bottom plate, while the kit keeps other met3 1.2 um from a MIM bottom plate (capm.2b_a) and 1.34 um from the capacitor itself (capm.11). The via stack now sits 1.3 um below the bottom plate, on a longer met4 strap. The thick-oxide substrate ring around the PMOS well was narrower than its own thick-oxide marker (hvi.1). That ring sits at ground, so the generator's thin-oxide tap ring replaces it.

## well_boost GDS written empty

Magic wrote an empty GDS after the top cell had been saved alone, because it could not read back the unsaved generator subcells, and it moved each port label to space where the metal under it belonged to a subcell. The script writes the GDS straight from memory, and paints a small patch of the label's metal in the top cell under every port label.

## Steady bench lost its presets with the extracted well_boost

With the extracted well_boost in place of its schematic, the operating point of the steady bench at tt failed every default stepping method and fell back to a transient one, so VOUT started at -0.24 V and the measurement refused the run. Magic lists the two channel terminals of a transistor in layout order, which on the mirrored half is the reverse of the schematic's, and that alone moved the Newton iteration off its path. The extracted netlist with its terminals put back in the schematic's order converged, and so did the netlist as extracted once the operating point had more iterations and gmin steps. The steady and supply-step benches now set itl1=1000 and gminsteps=50, as the pump-core and reversion benches already did.

## Cell and core benches lost their presets once the cells were drawn

With the drawn cells extracted, the operating point of the well-rail cell bench at tt and of the pump core bench at tt and ss_cold failed every stepping method, so ngspice fell back to a transient operating point and dropped the presets. Both benches refused their figures (the pump core bench printed no cycle_lift_mv). The flying, gate and well nodes are no longer preset in either bench, only the outputs and V1, and the pump core bench, with four copies of the core in one deck, also needs gmin at 1e-10 to converge at ss_cold. At tt that larger gmin moves Voc by 4 mV and the input charge per cycle by 1.4%.

## Comparator decision flipped by the integration tolerance at ff_hot

With every pump cell extracted, the steady bench at ff_hot with no load passed one pump cycle at 17.2 us while FB stood 8 mV above VREF, 14 mV with the kickback of that evaluation. The extra cycle lifted VOUT to 4.13 V and the ripple read 147 mV against 101 mV on the schematic. A 19 us run of the same bench with reltol at 1e-4 made that evaluation correctly and passed no extra cycle, and so did the default tolerance with the schematic pump_stage. The flipped decision therefore comes from the integration error at the default reltol of 1e-3 in the comparator's regeneration, not from the circuit. Every bench at reltol 1e-4 would take about 1.7 times as long (215 s against 128 s for that run), which the sign-off time does not allow, so the tolerance is unchanged and the item stays open in `signoff/pending`. Every regulating steady run now prints decision_overlap_mv, how far the FB levels of its pumping and skipping decisions cross, so that such a flip shows in the run that made it; in the CI run of commit c2cc3c9 it was at most 4.0 mV.

## Reset test read every output as unknown

The first reset test counted every output as unknown at every check, on the RTL and on the synthesised netlist, while each output printed a known level. Icarus 13 returns 1 from `$isunknown` for any concatenation of nets, whatever their bits. The outputs are now gathered on one vector net, which `$isunknown` reads correctly, and a mutant whose READY flop lost its asynchronous clear gives unknown outputs as it should.

## Logic bench hung under the inverted decision

The first logic bench waited for READY, or for a decision to pump, without a limit. Under the planted inverted decision with VREF present neither came, and the simulation never ended. Under the runner it would have stopped at the time-out, which counts as a crash and not as a caught fault. Every wait is now bounded to 200 clock cycles and counts a failure when it runs out.

## Logic bench flagged its own races

The first clean runs counted failures that were races in the bench. EN set low in its declaration gave no event, so nothing was reset until the first clock edge and CLEAR read unknown. A check 5 ns after a rising edge of CLK expected a pump edge that EN had cut 1 ns after that edge. The check that BELOW is low before the first evaluation read it at the falling edge of CLK, 1 ns after EN fell and before the model's latch had cleared. EN now starts unknown and falls at 1 ns, the reference takes EN at the time of its check, and BELOW is checked at the rising edges of CLK, where the pump gate closes.

## Steady bench lost its presets at tt with every cell extracted

In the first sign-off with all four pump cells extracted, the operating point of the steady bench failed at tt for the nominal runs at 0 and 5 uA, and ngspice fell back to a transient one. VOUT started at 0.98 V and -0.24 V, the measurement refused both runs, and the model bench, which runs the same deck, refused its figure at tt. The mismatch samples and the other corners held their presets. The well rails are no longer preset, only VOUT and V1. A second sign-off then lost the presets in mismatch sample 3 at ss_cold, at both loads, so the bench also sets gmin to 1e-10. With that the operating point held its presets in all 69 steady runs of the sign-off, checked with runs cut to 0.1 us.

## Well rails start at their operating point in the steady bench

Without the well-rail presets, the rails of the no-load steady runs start at their DC operating point, which stands for an endless skip, and each single-cycle burst recharges them only in part. In the sign-off of commit 30aa018 a PMOS drain stood up to 0.90 V above its rail inside the measured window (ss_cold, no load, mismatch sample 2), partly because gmin at 1e-10 S also drained the rails during each skip (next entry), and the PNP substrate share of the no-load runs read down to -6% from the displacement current of the charging rails. The operating point also left both halves of each stage halfway between input and output and the boosted gates at their inputs, so that the first burst at ff_hot with no load lifted the output by 150 mV where later bursts lift it by 96 to 100 mV, and the window had to start at the second burst. The steady and supply-step benches now preset every node of the pump core where a burst leaves it (the flying nodes, the boosted NMOS and PMOS gates, the well rails and their doubler nodes). At ff_hot with no load the first burst then lifts the output by 99 mV against 96 mV for the next two, and the bursts come 11.7 and 12.2 us apart, so the window starts at the first burst. A no-load run of 30 us then held two ripple periods in ten of the eleven ff_hot runs (CI run of commit af67404), where 40 us had held one in six of them; in the eleventh the first burst came 5.7 us after the start, and the runs now last 32 us.

## Minimum conductance of 1e-10 S moved the regulated output

The gmin of 1e-10 S that had made the steady bench's operating point converge in every run shifted the figures themselves. In `signoff sim` steady runs at ss_cold and 5 uA, one with each gmin, the output at the start of each burst climbed from 3.952 to 4.010 V over 9 us instead of settling near 3.97 V, so the mean output read 4.014 V against 3.982 V with the default gmin, and the efficiency 54.9% against 57.5%; the same held with reltol at 1e-4, so it is no integration error. In the same kind of run at ff_hot with no load it raised the supply current from 4.68 to 5.21 uA and the PMOS drain forward bias at the first lift after a skip from 0.14 to 0.60 V, since the junction conductance drains the well rails and boosted gates during a skip. Neither the parasitic bipolars nor the deep n-well diodes carry the shift: with either removed it stayed. The figures of the sign-off of commit 30aa018 were taken with it. The steady and supply-step benches now keep the default gmin and use dynamic gmin stepping (gminsteps=1), with which the operating point held the full presets in all 69 steady runs (runs cut to 0.1 us); stepped gmin with the default gmin failed at tt and in mismatch sample 3 at ss_cold, 200 steps failed in that sample too, and source stepping failed in six of the ten mismatch samples at ss_cold.

## Decision figure missed the burst that opens the window

The first version of the steady bench's decision_overlap_mv took only the comparator evaluations inside the ripple window. The evaluation that starts the window's first burst falls 50 ns before it, so in a window of one ripple period with single-cycle bursts no pumping evaluation was left, and the measurement refused the no-load run at ff_hot, mismatch sample 2, in the CI run of commit af67404, which failed that sign-off. The figure now takes the evaluations from one clock period before the window, and a test holds a one-period window in which only the evaluation of the opening burst, taken before the window, is wrong.

## First lift after enable forward-biases the PMOS drains

After a long disable every floating node of a stage rests at its DC level (tt: the stage-1 flying nodes at 1.57 V, the well_boost nodes at 1.65 V, the PMOS gates near V1 and the well rail WR1 at 1.20 V). The first rising edge of CLKP then lifts the flying, PMOS-gate and well_boost nodes by about 0.9 VDD within a nanosecond, and only the drain junctions raise a well rail (about 90 fF) that fast. Through the 0.5 um well_boost PMOS, WR1 rose a further 0.26 V in the next 50 ns. In the start-up bench at tt, RA lifted H1A and H2B 0.86 V over their rails and PB lifted the flying and well_boost nodes up to 0.91 V over theirs, and that first pump period sent 0.43 pC of the 0.50 pC that the PNPs put into the substrate from EN to READY.

Two trial decks at tt, with ideal elements, showed why a precharge does not mend it. With the rails held at VDD while disabled, the floating nodes settled at the rail too, and the first lift still stood 0.90 V over it. With a 600 fF capacitor from each rail to EN, which raised WR1 to 2.73 V before the first edge, the flying and PMOS-gate nodes stayed within 0.6 V, but the well_boost nodes follow a raised rail to within about 0.8 V through their own PMOS and still stood 0.77 V over it. Reordering the first edges was not tried, since any order lifts some node by a full swing while its rail has not risen. The start-up bench now prints fwd_enable_to_ready and substrate_charge_pc.

A soft start in the clock driver was then tried in trial decks at tt, made from the start-up deck of commit 5f687b0 (`signoff sim signoff/agrafe_pump.toml startup --corner tt --at iload=5e-6 --samples 0`), with ideal ramps and gates and run to 3.5 us (5 us for the slower ramp). On that deck the worst drain stood 0.916 V over its rail and the PNPs put 0.495 pC into the substrate from EN to 3.5 us. The trials gave these figures from EN to the end of the run:

| Trial | Worst drain over its rail (V) | Substrate charge (pC) |
|---|---:|---:|
| PA and PB high level ramped from VSS to VDD over 1 us, RA held high while EN is low | 0.83 | 0.77 |
| PA and PB low level ramped from VDD to VSS over 1 us, QA and QB held low until the ramp ends | 0.76 | 0.22 |
| the same with a ramp of 3 us | 0.71 | |
| the same ramp of 1 us with the 600 fF kick capacitors | 0.81 | 0.18 |

Holding RA high while disabled kept the PMOS-gate nodes within 0.11 V of their rails in these four trials, since the first RA and RB edge then pulls the H nodes down. A ramped high level leaves PA and PB floating until it passes the PMOS threshold, and the swing then jumps. The ramped low level with QA and QB held low lets the flying and well_boost nodes float, so that their low level sits one junction drop under the stage input. In the trials of the ramped low level PB rested at 1.52 V, not VDD, while disabled, which lifted the stage-1 B node by 0.28 V at EN, but the worst figures come later in the ramp, where the junction sets the low level of the nodes. Once the rails had risen, this held every drain within 0.23 V until QA and QB were released, and the first recharge then stood 0.60 V over the stage-2 rail. With the kick capacitors added, the drains stayed within 0.45 V during the ramp, but the first recharge stood 0.81 V over.

The ramp does not help in its first few hundred millivolts of swing, and the rail switch of well_boost is the reason. Its gate is the other well_boost node, which cannot fall more than a junction drop under the stage input, and at tt the 0.5 um switch passes 43 nA at 0.6 V of gate drive, 0.53 uA at 0.8 V and 2.7 uA at 1.0 V (0.6 V across it, well 0.6 V under its source). A disabled rail rests about 0.6 V under the stage input, so the lifted nodes stand about 0.7 V over it before the switch carries the rail's charge, and a ramp three times slower gained only 0.05 V. The drain junctions cannot raise the rail instead, since the vertical PNP gains about 12 at 0.6 V (5.2 nA of emitter current for 0.40 nA into the well), so nearly all the charge that lifts a rail through a junction goes into the substrate.

The item stays open. A change in the clock driver alone does not bring the first lift within 0.6 V. The rail must start at least about 0.2 V above its stage input before the swing ramps, or the rail switch must conduct at a smaller swing, which needs a change in well_boost or in the pump core as well as a ramped swing and the release of QA and QB spread over a few cycles.

## Disabled macro drew 1.1 uA from its clock

With EN low and CLK running, the whole macro drew 1.086 uA at tt and 2.096 uA at ff_hot, where it drew 0.004 and 0.553 uA with CLK stopped (disabled bench, commit 8373bed). Split per cell, 1.08 uA at tt came from pulse_skip: 0.34 uA from the CLK input buffer and 0.74 uA from the clock inputs of its seven flops and latches, all held in reset. The kit's integrated clock gate now stops their clock while EN is low, and the figures with CLK running fell to 0.233 uA at tt and 1.052 uA at ff_hot (commit 8fb425c).

## Logic bench read BELOW 1 ns after EN fell

With the clock gate in place, the enable_phase case on the synthesised netlist counted one failure: EN fell 1 ns before a rising edge of CLK just after a decision to pump, and BELOW was still high at that edge. CLEAR follows EN through the reset of fresh and two cells, 3 ns in the unit-delay netlist, so no netlist could pass that check, and the netlist before the gate had passed it only because its last decision there happened to be "do not pump". EN holds the pump gate in reset at that edge itself, and the reference checks that CLKP stays low. The check now leaves out a rising edge of CLK less than 5 ns after EN falls.

## Gate wires beside the switch leads read as reverse charge

With the four pump cells extracted, the reverse share at tt rose from 0.82% to 1.45% (signoff sim reversion, commit c3b6cd3). With pump_stage alone extracted it was 1.41%, and gate_boost, pgate_boost or well_boost alone left every lead within 0.03 points of the schematic. The rise was displacement current through the drawn capacitance between each switch lead and a net that moves beside it, which the probe on the lead counts whenever it flows backwards. Each boosted gate wire ran in metal2 0.65 um beside its lead for 10 um (0.64 fF from GA to INA, 0.59 fF from HA to OUTA), and the flying node coupled 0.31 fF to INA and 0.45 fF to OUTA, 0.28 fF of each between the source and drain contacts of the kit's device. With those couplings taken out of the extracted netlist every share fell back to the schematic's, so no switch conducted for longer. The gate wires now leave the column outside their leads with a PW or NW wire between them, and the output switch's source strap sits further from its drain, which brought the gate couplings to 0.14 and 0.18 fF, the flying node's to OUTA to 0.41 fF, and the reverse share at tt to 1.27% (commit 0893d75). What remains above the schematic, about 0.3 points on the input switches and 0.45 on the output switches, is mostly the coupling of the flying node inside the switch itself.

## Substrate current read with the wrong sign

ngspice gives a bipolar's collector current as the current into the collector, so a PNP that injects into the substrate reads negative. The steady bench summed the PNP collector currents as they came, so substrate_current and substrate_pct gave the negative of the injection from the first bench that carried the bipolars. The "within 0.05%" of the sign-offs of commits 30aa018 and c2cc3c9, and the "-6%" of the no-load runs without rail presets noted above, are therefore injection of at most 0.05% and up to 6% of the delivered current, not the reverse. The start-up bench's charge figure showed it (0.91 V of forward bias gave -0.42 mA), and both benches now negate the sum, with a test that holds a known injection.

## Tap preset lost the operating point with the sparse solver

With FB preset at the tap as well as the core nodes, the steady bench's operating point failed dynamic gmin, true gmin and source stepping at tt (a singular matrix at a divider node during source stepping), and ngspice fell back to a transient operating point that dropped every preset. The same deck with KLU converged by dynamic gmin stepping. The sign-off now solves every simulation of the macro with KLU, and `make op-check` held the presets in all 69 steady runs and the supply-step run (runs cut to 0.1 us).

## First window after the presets read low and wide

A long run at each corner from the presets of commit c3b6cd3 (VOUT at 4.0 V, FB on the divider's ratio) showed the mean output of the first ripple period 1.4 to 4 mV below that of a period 50 us later, and its ripple 3 mV wider. Two causes add. Once the comparator clocks, its kick lifts the mean of FB by 3 to 5 mV, and the string bleeds that away with a time constant of about 6 us, so the trip point starts low. And the first burst from the preset core lifts VOUT 2 to 5 mV more than later bursts. FB now starts 4 mV below the ratio, and the no-load window is the second period that the loop starts, which then agreed with long operation within 1 mV of mean and ripple at tt.

## Three-period windows scattered the efficiency

With loaded windows of three ripple periods, the efficiency at tt and 5 uA read between 49.1 and 55.1% along one 56 us run. A window's ends sit at burst starts, where VOUT varies by up to one clock period's droop (13 mV at 5 uA), so the output charge over a short window varies by a pump cycle's worth. Ten periods read between 52.6 and 54.4%, and their mean output and ripple agreed with the rest of the run within 1 mV, so loaded windows now hold ten periods.

## An expression in braces lost its sign

`V = v(count) - {starts - 0.5}` in a B-source evaluated to v(count) - 2.5 with starts at 2, so the first burst counter stopped its run one burst late. The constant is now a parameter of its own, used by name.

## Sparse solver read the clock driver wrong at tt

With ngspice's default sparse solver the clock_gen bench at tt gave 5.96 ns from CLKP rising to the last edge and a previous phase at 95.05% of VDD, out of line with ss_cold and ff_hot. At reltol 1e-4 the same solver gave 5.40 ns and 97.4%, while KLU gave 4.72 ns and 99.65% at both tolerances. The sparse solution at tt was the inexact one, and the sign-off now solves with KLU.

## Default tolerance flips comparator decisions

`make comparator-tolerance` reran the four steady runs of the CI run of commit d75981a whose decisions crossed furthest, at reltol 1e-3 and 1e-4. At 1e-3 decisions crossed by 1.5 to 6.3 mV, at 1e-4 none did, and a wrongly passed pump cycle lifts the output a whole pump step: in mismatch sample 2 at ff_hot and 5 uA the ripple read 127 mV against 105 mV and the supply current 24.9 against 21.6 uA, and in sample 3 at tt the ripple read 79.5 against 67.0 mV and the mean 7 mV higher. The ripple and supply current read high at the default tolerance, which is the safe side of their rows, and the mean output moves both ways by a few millivolts. The item stays open in signoff/pending, since reltol 1e-4 in every run would take about 1.7 times as long.

## First no-load period lifted by a high V1 preset

The no-load window waited for the second ripple period that the loop starts, because the first read 2 to 3 mV more ripple and 1 to 2 mV more mean output (steady runs of the CI run of commit 5f687b0). V1 was preset 50 mV over the midpoint of VDD and VOUT, but after a long skip a burst finds it only about 20 mV over it (tt 2.92 V, ss_cold 2.83 V, ff_hot 3.02 V), so the first burst drew on a fuller V1. With V1 preset 20 mV over the midpoint, the first period that the loop starts read what the second had read before: at tt 4.0194 V, 67.9 mV and 3.568 uA against 4.0194 V, 67.8 mV and 3.56 uA, at ss_cold 4.0016 V, 36.3 mV and 3.029 uA against 4.0016 V, 36.0 mV and 3.03 uA, and at ff_hot 4.0389 V, 104.7 mV and 4.964 uA against 4.0391 V, 104.7 mV and 4.98 uA (`signoff sim` steady, no load, nominal, commit 2712deb). The window is now that first period, which cut the run at tt from 20.5 to 11.4 us of simulated time. The loaded runs keep their preset, since their 1 us of settling brings V1 to its level.

## First decision's burst opened the no-load window at ss_cold

With the no-load window at the first period that the loop starts, the long run of mismatch sample 1 at ss_cold, which trips above the 4.0 V preset, read 4.0518 V and 66.9 mV in its first window against 4.0600 V and 33.0 mV 54 us later, and sample 1 at ff_hot read 4.0615 V against 4.0742 V. At ss_cold the first decision pumps 0.51 us into the run, after the 0.45 us of settle that was meant to leave its burst out, so the window opened at that burst and held the climb from the preset. A burst start now bounds the no-load window only after at least 1 us of skipped cycles, counted from the start of the run for the first one, in the bench's counter and in the measurement alike. No regulated no-load period is shorter than 5 us, and the cycles of a climb are at most a few clock periods apart. The same long runs then read 4.0589 V and 32.6 mV at ss_cold and 4.0743 V and 101.2 mV at ff_hot in their first windows, and all nine no-load runs agreed (README, "Long runs").

## Sequence's no-load span held no whole period

The first sequence deck with the load drawn from the start let the load fall 4.5 us after the last re-enable, just after a loaded burst. The output then stood near the top of its ripple and took 6.2 us to fall to its trip point, so the 10 us no-load span held only one burst start and the measurement refused it (`signoff sim` sequence at tt on a first version of the deck of commit d64c8b9). The load now falls 4.85 us after the re-enable, near the end of a loaded ripple period, the first no-load burst follows 0.6 us later, and the span holds a whole period with 1.2 us to spare.
