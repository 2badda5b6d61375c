// Load sweep of the behavioural model in closed loop with the pulse-skip RTL.
`timescale 1ns / 1ps

module model_sweep #(
    parameter string TABLE              = "sweep.txt",
    parameter int    POINTS             = 11,
    parameter real   LOAD_STEP          = 0.5e-6,   // A between points
    parameter int    CYCLES             = 4000,
    parameter real   VDD                = 1.8,
    parameter real   VREF               = 1.2,
    parameter real   VOC                = 5.4,
    parameter real   ROUT               = 48e3,
    parameter real   INPUT_RATIO        = 3.0,
    parameter real   SWITCHING_ENERGY   = 2e-12,
    parameter real   TRIP_OFFSET        = 0.0,
    parameter real   DIVIDER_RATIO      = 0.3,
    parameter real   DIVIDER_RESISTANCE = 12.5e6,
    parameter real   QUIESCENT_CURRENT  = 2.5e-6,
    parameter real   VSTART             = 4.0
);

  localparam real PERIOD_NS = 100.0;

  logic CLK = 1'b0;
  logic EN = 1'b1;
  integer table_file;
  integer cycle = 0;

  // CLOCK AND ENABLE
  // EN falls at 1 ns to reset the logic and rises after the first clock edge.
  always #(PERIOD_NS / 2) CLK = !CLK;

  initial begin
    table_file = $fopen(TABLE, "w");
    if (table_file == 0)
      $fatal(1, "cannot open %s", TABLE);
    $fdisplay(table_file, "load cycle pumped vout qsupply");
    #1 EN = 1'b0;
    #150 EN = 1'b1;
  end

  always @(posedge CLK) begin
    cycle = cycle + 1;
    if (cycle > CYCLES) begin
      $fclose(table_file);
      $finish;
    end
  end

  // ONE LOOP PER LOAD
  for (genvar point = 0; point < POINTS; point++) begin : loop
    logic BELOW, CLKC, CLKP, READY, CLEAR;
    real VOUT, QSUPPLY;

    pulse_skip control (
        .CLK(CLK), .EN(EN), .BELOW(BELOW), .CLKC(CLKC), .CLKP(CLKP), .READY(READY), .CLEAR(CLEAR)
    );

    agrafe_pump_model #(
        .VDD(VDD), .VREF(VREF), .ILOAD(point * LOAD_STEP), .FREQUENCY(1e9 / PERIOD_NS),
        .VOC(VOC), .ROUT(ROUT), .INPUT_RATIO(INPUT_RATIO), .SWITCHING_ENERGY(SWITCHING_ENERGY),
        .TRIP_OFFSET(TRIP_OFFSET), .DIVIDER_RATIO(DIVIDER_RATIO),
        .DIVIDER_RESISTANCE(DIVIDER_RESISTANCE), .QUIESCENT_CURRENT(QUIESCENT_CURRENT),
        .VSTART(VSTART)
    ) model (
        .CLK(CLK), .CLKC(CLKC), .CLKP(CLKP), .CLEAR(CLEAR), .BELOW(BELOW), .VOUT(VOUT),
        .QSUPPLY(QSUPPLY)
    );

    // A row for each clock period, once the model has taken the period's pump decision.
    always @(posedge CLK) begin
      #(PERIOD_NS / 4);
      $fdisplay(table_file, "%.6e %0d %0d %.9e %.9e", point * LOAD_STEP, cycle, CLKP, VOUT, QSUPPLY);
    end
  end

endmodule
