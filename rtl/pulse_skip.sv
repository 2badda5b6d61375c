// Pulse-skip control of the charge pump, with its enable synchroniser and READY flag.
module pulse_skip (
    input  logic CLK,
    input  logic EN,     // asynchronous, low resets every flop and latch
    input  logic BELOW,  // comparator decision, high to pump
    output logic CLKC,
    output logic CLKP,
    output logic READY,
    output logic CLEAR   // holds the comparator's SR latch at "do not pump"
);

  logic clock;
  logic enable_meta;
  logic enable_sync;
  logic comparator_gate;
  logic fresh;
  logic pump_gate;
  logic passed;

  // INPUT CLOCK GATE
  // Every flop and latch below is held in reset while EN is low, so their clock stops then. The
  // gate's latch follows EN only while CLK is low, so each gated pulse is a whole high time of
  // CLK whatever the phase of EN. EN changing right at a rising edge of CLK can leave that latch
  // briefly undecided and make one short pulse. When EN falls, every flop and latch is already
  // in reset. When EN rises, each one except enable_meta has its reset value at its input, and
  // enable_meta is the synchroniser flop that is there to settle such an edge.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK, .GATE(EN), .GCLK(clock));
`else
  logic clock_enable;

  always_latch
    if (!CLK)
      clock_enable <= EN;

  assign clock = CLK & clock_enable;
`endif

  // ENABLE SYNCHRONISER
  // Both flops take the falling edge, so the comparator gate opens at once and the first
  // evaluation, on the falling edge of CLKC, comes one whole cycle after enable_sync rises.
  always_ff @(negedge clock or negedge EN)
    if (!EN) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end

  // COMPARATOR CLOCK GATE
  always_latch
    if (!EN)
      comparator_gate <= 1'b0;
    else if (!clock)
      comparator_gate <= enable_sync;

  assign CLKC = clock & comparator_gate;

  // FRESH DECISION
  // The StrongARM holds its last decision while CLKC rests low, and an evaluation with VREF
  // missing resolves neither way, so the SR latch is cleared until the first evaluation
  // starts. fresh rises on that falling edge, after a rising CLKC edge has reset the StrongARM.
  always_ff @(negedge clock or negedge EN)
    if (!EN)
      fresh <= 1'b0;
    else if (comparator_gate)
      fresh <= 1'b1;

  assign CLEAR = !fresh;

  // PUMP CLOCK GATE
  always_latch
    if (!EN)
      pump_gate <= 1'b0;
    else if (!clock)
      pump_gate <= BELOW & fresh;

  assign CLKP = clock & pump_gate;

  // READY
  always_ff @(posedge clock or negedge EN)
    if (!EN) begin
      passed <= 1'b0;
      READY  <= 1'b0;
    end else begin
      if (pump_gate)
        passed <= 1'b1;
      if (fresh && passed && !pump_gate)
        READY <= 1'b1;
    end

endmodule
