# Design failures

Each entry is a failure met while the first cut of the macro was built, with its cause and the fix.

## Divider tap lagged the output during start-up

FB fell 61 mV behind VOUT on a 0.42 V/us ramp, which is about 200 mV at the output and would have let the output overshoot at start-up. The poly-to-substrate capacitance of the string (about 13.5 fF a unit) and the comparator gate were not compensated. A 97 fF trim capacitor across the top section brought the lag under 5 mV at every corner.

## Latch clear lost in synthesis

Read through read_slang, the asynchronous clear of the two clock-gate latches became gate logic on the latch enable, which mapped to an lpflow isolation latch. The RTL is read with `read_verilog -sv`, which keeps the clear as an asynchronous reset and maps it to dlrtn, and the lpflow and probe cells are excluded from mapping.

## Tie cell rejected by the netlist converter

The converter refused the open LO pin of the tie cell. The JSON netlist now carries the blackbox of every kit cell in use, and an unconnected pin is accepted only where that blackbox says it is an output.

## Logic test missed a removed fresh-decision flag

The stale-decision case let BELOW return to 0 before the disable, so a design without the fresh-decision flag still passed. The case now holds BELOW high through the disable.
