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

RESULTS_TABLE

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
