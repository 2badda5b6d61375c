# agrafe-pump datasheet

agrafe-pump is a regulated 4.0 V charge pump hard macro on SKY130 for microamp bias rails above the 1.8 V core supply. It delivers up to 5 uA into an external 40 pF load from a 10 MHz clock and a 1.2 V reference. Two cross-coupled stages of g5v0d10v5 devices in series open at three times the supply. The NMOS switch gates of each stage are driven by a small auxiliary cross-coupled doubler, and the clock driver orders the edges so that every switch is off before its flying node moves, which removes the reversion loss of a plain cross-coupled doubler. A StrongARM comparator clocked by the logic compares the divided output with VREF, and the pulse-skip logic passes a pump cycle only when the output is below its target.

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

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V core supply |
| VSS | ground | substrate and ground |
| CLK | input | 10 MHz clock |
| EN | input | asynchronous enable, low stops the pump and resets the logic |
| VREF | input | 1.2 V reference |
| VOUT | output | regulated 4.0 V, 0 to 5 uA, 40 pF external |
| READY | output | high from the first cycle that the loop skips after it has pumped, low while EN is low |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Load | 0 to 5 uA |
| Output capacitance | 40 pF |
| Clock | 10 MHz |
| Reference | 1.2 V |

## Integration rules

- EN must be held low while VDD ramps and until VREF is valid. The macro has no power-on reset, and its flops and latches are unknown until EN is low.
- With VREF missing after EN, the comparator never resolves and its latch stays cleared, so no pump cycle passes and READY stays low.
- READY rises at the first clock cycle that the loop skips after it has pumped, once the output has first reached regulation, and falls only with EN. It is not a power-good flag: an overload or a lost reference after READY leaves it high. An integrator who needs power-good must watch VOUT.
- The output is untrimmed. VOUT follows VREF through the divider ratio of 0.3.
- VSS is the substrate. The p+ rings of the pump cells collect what the drains of the well-rail PMOS inject.

## Performance

Every row of the specification and of the project at every corner, from the CI run of commit 6fd632a (`signoff run signoff/agrafe_pump.toml` on a clean clone, SIGNOFF PASS). The four pump cells are extracted from their layouts, and the margin is the distance of the worst value to its limit.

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

Mean VOUT is given as the 3-sigma span about the mean of the nominal run and the 10 mismatch samples, which the row holds to the limit. Ripple, efficiency and supply current are nominal. The figures of the behavioural model come from the model bench of the same run, which fits its parameters to its own block simulations at each corner.

## Drawn cells

| Cell | Area (um2) | Extracted wiring (fF) | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| pump_stage | 2551 | 268 | output resistance of stage 1 at 10 MHz, at most 60 kOhm | 22.5 kOhm | 27.2 kOhm | 19.7 kOhm |
| gate_boost | 189 | 29 | boosted NMOS gate above VIN, at least 1.15 V | 1.48 V | 1.29 V | 1.66 V |
| pgate_boost | 209 | 23 | PMOS gate below the stage output, at least 1.4 V | 1.64 V | 1.46 V | 1.82 V |
| well_boost | 518 | 52 | well rail minus the highest PMOS drain in its well, at least -0.3 V | -0.132 V | -0.137 V | -0.127 V |

These come from the four analog sign-offs of the CI run of commit d75981a, with DRC in the kit's KLayout deck and Magic's full rules and LVS against the schematics. The clock driver, comparator and divider are simulated from their SPICE netlists with estimated wire loads, and pulse_skip from the kit's cell netlists, which carry no junction areas and no wiring. Its supply current therefore reads low, and so does every supply-current and efficiency figure here.

![pump_stage](layout_pump_stage.png)

## Supply current by block

No-load supply current over whole ripple periods, from `make idle-share` on commit 0cfb1cf, before the pump cells were drawn (schematic with the parasitic bipolars). pulse_skip's figure leaves out its cells' junctions and wiring and reads low.

| Block | tt (uA) | ff_hot (uA) |
|---|---:|---:|
| pump core | 0.258 | 0.384 |
| clock_gen | 0.741 | 1.249 |
| comparator | 0.918 | 1.166 |
| pulse_skip | 1.362 | 1.916 |
| whole macro | 3.279 | 4.715 |

## Parasitic bipolars and device voltages

The kit's vertical PNP sits at every p+ drain of the pump and its NPN at every n+ drain, in every bench. In the 69 steady runs of the CI run of commit 6fd632a (0, 2.5 and 5 uA, every corner and mismatch sample) the PNPs inject at most 0.053% of the current delivered to the output (ff_hot, no load, sample 5), a PMOS drain rises at most 0.20 V above its well rail, the first lift after a skip included, and a flying node drops at most 0.74 V below its p-well, where the NPN recharges it from the stage input. Sign-offs before commit d75981a printed this share with the opposite sign (doc/failures.md).

At the first pump edge after a disable the flying, PMOS-gate and well_boost nodes lift before their well rail can follow, and a PMOS drain stands 0.92 V over its rail at tt, 0.97 V at ss_cold and 0.78 V at ff_hot for a few nanoseconds. The PNPs then send 0.51, 0.54 and 0.46 pC into the substrate from EN to READY (start-up bench of the same run). After READY no drain rises more than 0.19 V over its rail. During start-up a flying node also stands up to 0.92 V under its p-well at tt, where the NPN recharges it from the deep n-well (`signoff sim` start-up bench, commit 5f687b0). This first-lift bias is open (signoff/pending, first_lift_bias): rails held at VDD while disabled, a kick capacitor on each rail and a soft start of the phases were tried and did not bring it within 0.6 V (doc/failures.md).

In the steady runs the largest gate voltage on a g5v0d10v5 device was 2.71 V and the largest drain-source voltage 2.13 V. Across a MIM capacitor the largest voltage was 3.05 V.

## Divider current

ngspice drops the temperature coefficients of res_xhigh_po. The divider bench therefore scales the simulated current at 4.2 V by the body coefficients of the kit's model card (tc1 -1.47e-3/K, tc2 2.7e-6/K2 about 25 C) at the corner's temperature, and the row judges the scaled figure: 0.337 uA at tt, 0.264 uA at ss_cold and 0.440 uA at ff_hot, against 0.336, 0.292 and 0.396 uA as simulated (CI run of commit d75981a). The heads of each unit are 184 Ohm of its 625 kOhm, so their own coefficients are left out.

## Supply current while disabled

While EN is low the clock of every flop and latch of pulse_skip is gated off. From the disabled bench (output near 0 V, `signoff sim signoff/agrafe_pump.toml disabled` on commit 8fb425c, schematic):

| Corner | CLK running (uA) | CLK stopped (uA) |
|---|---:|---:|
| tt | 0.233 | 0.002 |
| ff_hot | 1.052 | 0.554 |

With the output just regulated at 4 V, the sequence bench read 0.51 uA over the 2 us disable and 0.37 uA over the 10 us disable at tt, CLK running (CI run of commit 6fd632a). With CLK running, these figures leave out the junctions and wiring of the CLK input buffer and the clock gate, and read low.

## Reversion

The reverse share of 1.27% at tt is the worst main switch lead. About 0.3 to 0.45 points of it are displacement current through the coupling of each flying node to its switch leads in the drawn pump_stage (0.31 and 0.41 fF, 0.28 fF of it inside the switch device), which the lead probes count although it returns within the cycle. With those couplings removed from the netlist the shares equal the schematic's 0.82%.

## Plots

The plots are drawn by `make datasheet-plots` (scripts/datasheet_plots.py) from the sign-off run folder of the CI run of commit 6fd632a, at tt.

![VOUT and supply current over load](datasheet_load.png)

![Efficiency over load](datasheet_efficiency.png)

![Start-up at 5 uA](datasheet_startup.png)

The steady-state plot shows the whole run, from the presets on. Its first burst is started by the first decision, about 0.4 us after the presets, and the window of the row opens at the first burst start after 1 us.

![Steady state at 5 uA](datasheet_ripple.png)
