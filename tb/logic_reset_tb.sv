`timescale 1ns / 1ps

module logic_reset_tb;

  logic CLK;
  logic EN;
  logic BELOW;
  wire  CLKC;
  wire  CLKP;
  wire  READY;
  wire  CLEAR;

  pulse_skip dut (.*);

  string power_up;
  int    failures = 0;
  int    unknown_outputs = 0;
  bit    clock_running = 1'b0;
  wire [3:0] outputs = {CLKC, CLKP, READY, CLEAR};

  // CLOCK
  // The clock stays unknown until the case starts it, high or low.
  initial CLK = 1'bx;

  always begin
    wait (clock_running);
    #50 CLK = ~CLK;
  end

  // CHECKS
  // Icarus reports every concatenation of nets as unknown to $isunknown, so the outputs are
  // read as one vector.
  task automatic check_known(input string where);
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("FAIL %t: unknown output %s (CLKC %b CLKP %b READY %b CLEAR %b)",
               $realtime, where, CLKC, CLKP, READY, CLEAR);
    end
  endtask

  task automatic check_reset(input string where);
    check_known(where);
    if (!$isunknown(outputs) && outputs !== 4'b0001) begin
      failures++;
      $display("FAIL %t: outputs %b%b%b%b %s, expected CLKC CLKP READY low and CLEAR high",
               $realtime, CLKC, CLKP, READY, CLEAR, where);
    end
  endtask

  // POWER-UP
  // Every flop and latch starts unknown, as in silicon before EN is low. The case fails if
  // no output shows it, since the test would then prove nothing.
  initial begin
    $timeformat(-9, 1, " ns", 10);
    if (!$value$plusargs("case=%s", power_up))
      $fatal(1, "no +case given");
    EN = 1'bx;
    BELOW = 1'bx;

    if (power_up == "clock_unknown") begin
      #20;
    end else if (power_up == "clock_high" || power_up == "clock_low") begin
      CLK = power_up == "clock_high";
      #1 clock_running = 1'b1;
      repeat (6) @(posedge CLK);
      #(power_up == "clock_high" ? 20 : 70);
    end else begin
      $fatal(1, "unknown case %s", power_up);
    end
    if (!$isunknown(outputs[1:0])) begin
      failures++;
      $display("FAIL %t: READY and CLEAR known before EN is low", $realtime);
    end

    EN = 1'b0;
    #5 check_reset("as EN falls");

    // RESET HELD
    // The comparator's latch is still unknown, and then says each way in turn.
    if (!clock_running) begin
      #20 check_reset("with CLK unknown");
      CLK = 1'b0;
      clock_running = 1'b1;
    end
    repeat (4) @(CLK) #10 check_reset("with BELOW unknown");
    BELOW = 1'b1;
    repeat (4) @(CLK) #10 check_reset("with BELOW high");
    BELOW = 1'b0;
    repeat (4) @(CLK) #10 check_reset("with BELOW low");

    // RELEASE
    @(negedge CLK) #13 EN = 1'b1;
    repeat (10) @(CLK) #10 check_known("after enable");
    BELOW = 1'b1;
    repeat (10) @(CLK) #10 check_known("after enable, pumping");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
