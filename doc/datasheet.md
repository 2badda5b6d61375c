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
- The output is untrimmed. VOUT follows VREF through the divider ratio of 0.3.
- VSS is the substrate. The p+ rings of the pump cells collect what the drains of the well-rail PMOS inject.

## Performance

Every row of the specification and of the project at every corner, from the CI run of commit c2cc3c9 (`signoff run signoff/agrafe_pump.toml` on a clean clone). The four pump cells are extracted from their layouts, and the margin is the distance of the worst value to its limit.

| Row | Limit | tt | ss_cold | ff_hot | Margin | Netlist |
|---|---|---|---|---|---|---|
| Mean output voltage, 0 to 5 uA, with mismatch | 3.8 to 4.2 V | 3.921 to 4.092 | 3.895 to 4.09 | 3.952 to 4.1 | 0.0955 V | schematic |
| Output ripple peak to peak, 0 to 5 uA | <= 150 mV | 70.8 to 75.21 | 42.41 to 51.51 | 105.2 to 109.8 | 40.2 mV | schematic |
| Power conversion efficiency at 5 uA | >= 35 % | 54.68 | 57.49 | 46.22 | 11.2 % | schematic |
| Supply current with no load, regulating | <= 6 uA | 3.375 |  |  | 2.63 uA | schematic |
| Enable to the first skipped clock cycle at 5 uA | <= 12 us | 3.605 | 5.506 | 2.605 | 6.49 us | schematic |
| Reverse charge through the main switches, share of forward charge per cycle, pumping every cycle at 5 uA | <= 2 % | 1.448 |  |  | 0.552 % | schematic |
| Output divider current at 4.2 V | <= 0.5 uA | 0.3362 | 0.2924 | 0.3955 | 0.104 uA | schematic |
| Whole circuit from enable regulates at 5 uA, every corner | 3.8 to 4.2 V | 4.003 | 3.985 | 4.024 | 0.176 V | schematic |
| Whole circuit through enable, load steps, disable and re-enable, mean output in each steady window | 3.8 to 4.2 V | 4 to 4.02 |  |  | 0.18 V | schematic |
| Behavioural model against the transistors, mean output at 5 uA | <= 3 % | 0.2082 | 0.09918 | 0.2297 | 2.77 % | schematic |
| Failures of the self-checking logic bench around the model | <= 0  | 0 |  |  | 0  | configured |
| Unknown outputs after reset in Icarus | <= 0  | 0 |  |  | 0  | configured |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate | >= 0 ns | 27.92 |  |  | 27.9 ns | configured |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate | >= 0 ns | 0.18 |  |  | 0.18 ns | configured |
| Routing violations of the logic | <= 0  | 0 |  |  | 0  | configured |
| Power conversion efficiency at 5 uA, typical (stretch) | >= 50 % | 54.68 |  |  | 4.68 % | schematic |
| Mean output in each steady window of a supply step up by 0.36 V and back, at 5 uA | 3.8 to 4.2 V |  | 3.982 to 4 |  | 0.182 V | schematic |
| Output when READY rises after enable and after each re-enable | >= 3.8 V | 4.013 to 4.052 |  |  | 0.213 V | schematic |
| Level of a phase that must have finished falling when the next edge starts | <= 10 % | 2.233 | 0.3099 | 2.579 | 7.42 % | schematic |
| Level of a phase that must have finished rising when the next edge starts | >= 90 % | 95.05 | 99.62 | 99.68 | 5.05 % | schematic |
| CLKP rising to the last edge of the sequence | <= 14 ns | 5.955 | 7.563 | 3.731 | 6.44 ns | schematic |
| CLKP falling to the last edge of the sequence | <= 14 ns | 6.07 | 7.654 | 3.772 | 6.35 ns | schematic |
| Comparator trip point against VREF through the divider, kickback and clocking included | -10 to 10 mV | -2.139 | -2.46 | -2.141 | 7.54 mV | schematic |
| Pump edges after enable with VREF at 0 V, 5 uA | <= 0  | 0 | 0 | 0 | 0  | schematic |
| READY rises after enable with VREF at 0 V, 5 uA | <= 0  | 0 | 0 | 0 | 0  | schematic |
| Behavioural model with parameters from the block benches, mean output at 5 uA | 3.8 to 4.2 V | 3.993 | 3.978 | 4.009 | 0.178 V | schematic |


Mean VOUT is given over the nominal run and the 10 mismatch samples, and the row holds the 3-sigma span about their mean to the limit. Ripple, efficiency and supply current are nominal. The figures of the behavioural model come from the model bench of the same run, which fits its parameters to its own block simulations at each corner.

## Drawn cells

| Cell | Area (um2) | Extracted wiring (fF) | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| pump_stage | 2551 | 265 | output resistance of stage 1 at 10 MHz, at most 60 kOhm | 22.5 kOhm | 27.2 kOhm | 19.7 kOhm |
| gate_boost | 189 | 29 | boosted NMOS gate above VIN, at least 1.15 V | 1.48 V | 1.29 V | 1.66 V |
| pgate_boost | 209 | 23 | PMOS gate below the stage output, at least 1.4 V | 1.64 V | 1.46 V | 1.82 V |
| well_boost | 518 | 52 | well rail minus the highest PMOS drain in its well, at least -0.3 V | -0.132 V | -0.137 V | -0.127 V |

These come from the four analog sign-offs of the CI run of commit c2cc3c9, which gave the same figures as those of commit 74a6013, with DRC in the kit's KLayout deck and Magic's full rules and LVS against the schematics. The clock driver, comparator, divider and logic are simulated from their SPICE netlists with estimated wire loads.

![pump_stage](layout_pump_stage.png)

## Supply current by block

No-load supply current over whole ripple periods, from `make idle-share` on commit 0cfb1cf, before the pump cells were drawn (schematic with the parasitic bipolars).

| Block | tt (uA) | ff_hot (uA) |
|---|---:|---:|
| pump core | 0.258 | 0.384 |
| clock_gen | 0.741 | 1.249 |
| comparator | 0.918 | 1.166 |
| pulse_skip | 1.362 | 1.916 |
| whole macro | 3.279 | 4.715 |

## Parasitic bipolars and device voltages

The kit's vertical PNP sits at every p+ drain of the pump and its NPN at every n+ drain, in every bench. In the 69 steady runs of the CI run of commit c2cc3c9 (0, 2.5 and 5 uA, every corner and mismatch sample) the PNP substrate current stays within 0.05% of the current delivered to the output, a PMOS drain rises at most 0.20 V above its well rail, the first lift after a skip included, and a flying node drops at most 0.76 V below its p-well, where the NPN recharges it from the stage input.

In those runs the largest gate voltage on a g5v0d10v5 device was 2.72 V and the largest drain-source voltage 2.14 V. Across a MIM capacitor the largest voltage was 3.05 V.

## Plots

The plots are drawn by `make datasheet-plots` (scripts/datasheet_plots.py) from the sign-off run folder of the CI run of commit c2cc3c9, at tt.

![VOUT and supply current over load](datasheet_load.png)

![Efficiency over load](datasheet_efficiency.png)

![Start-up at 5 uA](datasheet_startup.png)

![Steady state at 5 uA](datasheet_ripple.png)
