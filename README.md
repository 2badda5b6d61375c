# agrafe-pump

agrafe-pump is a regulated 4.0 V charge pump hard macro on SKY130. It runs from the 1.8 V core supply (1.62 to 1.98 V, -40 to 105 C) and delivers up to 5 uA into 40 pF, for microamp bias rails above the supply. Two cross-coupled stages in series give an open-circuit output of three times the supply. A plain cross-coupled doubler loses charge backwards through its switches at every clock edge. Here the NMOS switch gates are driven by a small auxiliary cross-coupled doubler in each stage, and a clock driver orders the edges so that every switch is off before its flying node moves, which removes that reversion loss. A clocked comparator watches the divided output, and pulse-skip logic passes a pump cycle only when the output is below its target.

```
            VDD ──┬─────────────┐
                  │       ┌─────┴──────┐ V1  ┌────────────┐
                  │       │ pump_stage ├─────┤ pump_stage ├──┬── VOUT
                  │       │ gate_boost │     │ gate_boost │  │
                  │       └──▲──────▲──┘     └──▲──────▲──┘  │
                  │   PA PB  │      │ QA QB     │      │     │
 CLK ──┬─► pulse_skip ─CLKP─► clock_gen ────────┴──────┘     │
 EN ───┼─►    │  ▲   └─► READY                            divider
       │      │  │ BELOW                                     │ FB
       │ CLKC └──┴──────── comparator ◄──────────────────────┘
 VREF ─┴─────────────────────────► (INN)
```

On each rising edge of CLKP the clock driver takes QB low, then PB high, then PA low, then QA high, each edge starting only when the previous phase has reached its rail. The falling edge runs the mirror sequence. With CLKP low the stages rest with PA and QB high, which draws no current.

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

Every figure below comes from the CI run of commit 2a19a69 on 2026-12-23 (`signoff run signoff/agrafe_pump.toml`), simulated on the schematic with estimated wire loads, not on an extracted layout. Mean output is the 3-sigma span of 10 mismatch samples; the other figures are nominal.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Mean VOUT at 0 uA, 3 sigma (V) | 3.8 to 4.2 | 3.949 to 4.073 | 3.927 to 4.056 | 3.968 to 4.085 |
| Mean VOUT at 5 uA, 3 sigma (V) | 3.8 to 4.2 | 3.921 to 4.052 | 3.909 to 4.036 | 3.945 to 4.067 |
| Ripple at 0, 2.5 and 5 uA (mV) | at most 150 | 66, 72, 71 | 35, 38, 55 | 112, 99, 93 |
| Efficiency at 5 uA (%) | at least 35 (50 stretch at tt) | 57.9 | 62.0 | 41.7 |
| No-load supply current (uA) | at most 6 at tt | 3.29 | | |
| Start-up, EN to first skipped cycle at 5 uA (us) | at most 12 | 5.11 | 9.31 | 3.21 |
| VOUT settled after start-up at 5 uA (V) | 3.8 to 4.2 | 4.001 | 3.986 | 4.020 |
| Reverse charge, worst switch (%) | at most 2 at tt | 1.07 | | |
| Divider current at 4.2 V (uA) | at most 0.5 | 0.336 | 0.292 | 0.396 |
| Sequence windows, mean VOUT (V) | 3.8 to 4.2 at tt | 3.998 to 4.019 | | |
| VOUT when READY rises (V) | at least 3.8 at tt | 4.002 to 4.051 | | |

The model, the logic bench, the flow and the layout are not built yet, so those rows are open in `signoff/pending`. The reversion bench gave 1.29% at ff_hot and 1.34% at ff, -40 C, 1.98 V (`make reversion-corners` on commit 3c93bcf, 2026-12-23). In the steady runs of the same CI run the largest gate voltage on a g5v0d10v5 device was 3.10 V, the largest drain-source voltage 2.59 V, and the largest voltage across a MIM capacitor 4.0 V. A PMOS drain rose up to 1.05 V above its n-well for the short time between the lift of a flying node and the turn-on of its output switch.

## Use

The main bench, the whole macro in steady state at 5 uA at the typical corner:

    make && signoff sim signoff/agrafe_pump.toml steady --corner tt --at iload=5e-6 --samples 0

The tests:

    make test

The project needs `signoff`, the sign-off tool installed on this kind of machine, besides ngspice, Yosys, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. `signoff run signoff/agrafe_pump.toml` runs every bench at the typical, slow-cold and fast-hot corners, with mismatch where the specification asks for it, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` builds everything, runs the tests and the sign-off, and prints the time of each bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the levels above (pump_core, agrafe_pump) |
| rtl/ | pulse_skip in SystemVerilog |
| scripts/ | synthesis, the netlist converter, the measurement of the whole-macro benches |
| benches/ | ngspice decks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests, their inputs (cases/) and the planted faults (faults/) |
| doc/ | design review, design failures |
