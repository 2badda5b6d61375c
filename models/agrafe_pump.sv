// Behavioural model of the agrafe_pump pump core, clock driver, divider and comparator.
`timescale 1ns / 1ps

module agrafe_pump_model #(
    parameter real VDD                = 1.8,      // V
    parameter real VREF               = 1.2,      // V
    parameter real ILOAD              = 5e-6,     // A
    parameter real FREQUENCY          = 10e6,     // Hz, CLK
    parameter real COUT               = 40e-12,   // F
    parameter real VOC                = 5.4,      // V, open-circuit output of the pump core
    parameter real ROUT               = 48e3,     // Ohm
    parameter real INPUT_RATIO        = 3.0,      // supply charge per charge delivered
    parameter real SWITCHING_ENERGY   = 2e-12,    // J per pump cycle, besides the input charge
    parameter real TRIP_OFFSET        = 0.0,      // V at FB
    parameter real DIVIDER_RATIO      = 0.3,
    parameter real DIVIDER_RESISTANCE = 12.5e6,   // Ohm
    parameter real QUIESCENT_CURRENT  = 2.5e-6,   // A, clock driver, comparator and logic
    parameter real INPUT_THRESHOLD    = 0.45,     // V, comparator input pair, estimated
    parameter real VSTART             = 0.0,      // V, output at time zero
    parameter real SEQUENCE_NS        = 10.0,     // clock driver's edge sequence
    parameter real DECIDE_NS          = 1.0       // comparator decision time
) (
    input  logic CLK,
    input  logic CLKC,
    input  logic CLKP,
    input  logic CLEAR,
    output logic BELOW,
    output real  VOUT,     // V, in the first half of each clock period
    output real  QSUPPLY   // C drawn from VDD since time zero
);

  real vout = VSTART;
  real supply_charge = 0.0;
  real load_current = ILOAD;    // a bench may change it during a run
  real fb;
  real half_charge;
  real falling_half = 0.0;      // charge of the last pump cycle's falling half, not yet delivered
  real drain;
  logic latch = 1'bx;           // SR latch, 1 to pump; unknown until CLEAR

  // CLOCK PERIOD
  // CLKP is read once the clock driver has run its edge sequence. The falling half of a pump
  // cycle reaches the output after the comparator has sampled, so it is added one clock later.
  always @(posedge CLK) begin
    #(SEQUENCE_NS);
    half_charge = CLKP ? (VOC - vout) / (2.0 * ROUT * FREQUENCY) : 0.0;
    drain = (load_current + vout / DIVIDER_RESISTANCE) / FREQUENCY;
    vout = vout + (falling_half + half_charge - drain) / COUT;
    if (vout < 0.0)
      vout = 0.0;
    falling_half = half_charge;

    supply_charge = supply_charge + QUIESCENT_CURRENT / FREQUENCY;
    if (CLKP)
      supply_charge = supply_charge + INPUT_RATIO * 2.0 * half_charge + SWITCHING_ENERGY / VDD;
  end

  // COMPARATOR
  // With both inputs below the input pair's threshold (VREF missing at a low output) the
  // StrongARM does not resolve, and the SR latch keeps what it held.
  always @(negedge CLKC) begin
    fb = DIVIDER_RATIO * vout;
    #(DECIDE_NS);
    if (CLEAR)
      latch = 1'b0;
    else if (fb > INPUT_THRESHOLD || VREF > INPUT_THRESHOLD)
      latch = fb < VREF + TRIP_OFFSET;
  end

  // SR LATCH CLEAR
  always @(CLEAR)
    if (CLEAR)
      latch = 1'b0;

  assign BELOW = latch;
  assign VOUT = vout;
  assign QSUPPLY = supply_charge;

endmodule
