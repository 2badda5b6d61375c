// Known-answer cases of the behavioural model, driven without the pulse-skip logic.
`timescale 1ns / 1ps

module model_tb;

  logic CLK = 1'b0;
  logic CLKC = 1'b0;
  logic CLKP = 1'b0;
  logic CLEAR = 1'b1;
  logic BELOW;
  real VOUT, QSUPPLY;

  // No load and a divider of 1 TOhm, so that only the pump moves the output.
  agrafe_pump_model #(
      .VDD(1.8), .VREF(1.2), .ILOAD(0.0), .FREQUENCY(10e6), .COUT(40e-12), .VOC(5.4), .ROUT(48e3),
      .INPUT_RATIO(3.0), .SWITCHING_ENERGY(2e-12), .TRIP_OFFSET(-0.003), .DIVIDER_RATIO(0.3),
      .DIVIDER_RESISTANCE(1e12), .QUIESCENT_CURRENT(1e-6), .INPUT_THRESHOLD(0.45), .VSTART(4.0)
  ) model (
      .CLK(CLK), .CLKC(CLKC), .CLKP(CLKP), .CLEAR(CLEAR), .BELOW(BELOW), .VOUT(VOUT), .QSUPPLY(QSUPPLY)
  );

  // VREF missing
  logic BELOW_NO_REFERENCE;
  real VOUT_NO_REFERENCE, QSUPPLY_NO_REFERENCE;

  agrafe_pump_model #(.VREF(0.0), .TRIP_OFFSET(-0.003), .DIVIDER_RATIO(0.3), .VSTART(1.0)) no_reference (
      .CLK(CLK), .CLKC(CLKC), .CLKP(1'b0), .CLEAR(CLEAR), .BELOW(BELOW_NO_REFERENCE),
      .VOUT(VOUT_NO_REFERENCE), .QSUPPLY(QSUPPLY_NO_REFERENCE)
  );

  // One clock period, with CLKP and CLKC following CLK when asked.
  task automatic period(input logic pump, input logic compare);
    CLK = 1'b1;
    CLKP = pump;
    CLKC = compare;
    #50;
    CLK = 1'b0;
    CLKP = 1'b0;
    CLKC = 1'b0;
    #50;
  endtask

  initial begin
    // PUMP CYCLE
    // One pumped period then one idle period delivers the whole cycle.
    #10;
    period(1'b1, 1'b0);
    $display("vout_after_half = %.9f", VOUT);
    period(1'b0, 1'b0);
    $display("vout_after_cycle = %.9f", VOUT);
    $display("qsupply_after_cycle = %.9e", QSUPPLY);

    // COMPARATOR
    // The trip point is (1.2 - 0.003) / 0.3 = 3.99 V.
    CLEAR = 1'b0;
    model.vout = 3.95;
    period(1'b0, 1'b1);
    $display("below_under_trip = %0d", BELOW);
    model.vout = 4.05;
    period(1'b0, 1'b1);
    $display("below_over_trip = %0d", BELOW);
    model.vout = 3.95;
    period(1'b0, 1'b1);
    CLEAR = 1'b1;
    #1;
    $display("below_cleared = %0d", BELOW);

    // UNRESOLVED EVALUATION
    // FB at 0.3 V and VREF at 0 V are both under the input pair's threshold, so a latch set
    // to "pump" stays set. At 0.6 V FB resolves the evaluation.
    CLEAR = 1'b0;
    no_reference.latch = 1'b1;
    period(1'b0, 1'b1);
    $display("below_unresolved = %0d", BELOW_NO_REFERENCE);
    no_reference.vout = 2.0;
    period(1'b0, 1'b1);
    $display("below_resolved = %0d", BELOW_NO_REFERENCE);
    $finish;
  end

endmodule
