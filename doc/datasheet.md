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

RESULTS
