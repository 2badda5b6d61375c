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

## First well_boost layout failed DRC

The first drawing dropped the top plate of each boost capacitor to met3 and met2 0.4 um below the bottom plate, while the kit keeps other met3 1.2 um from a MIM bottom plate (capm.2b_a) and 1.34 um from the capacitor itself (capm.11). The via stack now sits 1.3 um below the bottom plate, on a longer met4 strap. The thick-oxide substrate ring around the PMOS well was narrower than its own thick-oxide marker (hvi.1). That ring sits at ground, so the generator's thin-oxide tap ring replaces it.

## well_boost GDS written empty

Magic wrote an empty GDS after the top cell had been saved alone, because it could not read back the unsaved generator subcells, and it moved each port label to space where the metal under it belonged to a subcell. The script writes the GDS straight from memory, and paints a small patch of the label's metal in the top cell under every port label.

## Steady bench lost its presets with the extracted well_boost

With the extracted well_boost in place of its schematic, the operating point of the steady bench at tt failed every default stepping method and fell back to a transient one, so VOUT started at -0.24 V and the measurement refused the run. Magic lists the two channel terminals of a transistor in layout order, which on the mirrored half is the reverse of the schematic's, and that alone moved the Newton iteration off its path. The extracted netlist with its terminals put back in the schematic's order converged, and so did the netlist as extracted once the operating point had more iterations and gmin steps. The steady and supply-step benches now set itl1=1000 and gminsteps=50, as the pump-core and reversion benches already did.
