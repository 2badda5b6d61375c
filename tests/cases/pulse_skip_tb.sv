`timescale 1ns / 1ps

module pulse_skip_tb;

  logic CLK;
  logic EN;
  logic BELOW;
  wire  CLKC;
  wire  CLKP;
  wire  READY;

  pulse_skip dut (.*);

  string scenario;
  int    failures = 0;
  int    unknown_outputs = 0;

  // COMPARATOR
  // Decisions come from the list first, then from an LFSR if random_decisions is set, and
  // say "above" otherwise. BELOW keeps the last one through a disable, as the SR latch does.
  logic        decisions[$];
  logic [15:0] lfsr = 16'hace1;
  logic        random_decisions = 1'b0;
  logic        stuck_above = 1'b0;
  logic        have_decision;
  logic        last_decision;

  function automatic logic next_decision();
    if (stuck_above)
      return 1'b0;
    if (decisions.size() > 0)
      return decisions.pop_front();
    if (random_decisions) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      return lfsr[0];
    end
    return 1'b0;
  endfunction

  always @(negedge CLKC)
    if (EN === 1'b1) begin
      last_decision = next_decision();
      have_decision = 1'b1;
      BELOW <= #1 last_decision;
    end

  // CLOCK
  initial begin
    CLK = 1'bx;
    #20 CLK = 1'b0;
    forever #50 CLK = ~CLK;
  end

  // REFERENCE AND CHECKS
  int  passed_edges;
  int  pump_edges;
  bit  ready_expected;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %t: %s", $realtime, what);
  endtask

  always @(EN)
    if (EN !== 1'b1) begin
      have_decision  = 1'b0;
      passed_edges   = 0;
      ready_expected = 1'b0;
    end

  always @(posedge CLK) begin
    bit expected_pump;
    expected_pump = EN === 1'b1 && have_decision && last_decision === 1'b1;
    if (EN === 1'b1 && have_decision && last_decision === 1'b0 && passed_edges > 0)
      ready_expected = 1'b1;
    #2;
    if (CLKP !== expected_pump)
      fail($sformatf("CLKP %b, expected %b", CLKP, expected_pump));
    if (READY !== ready_expected)
      fail($sformatf("READY %b, expected %b", READY, ready_expected));
    if (expected_pump)
      passed_edges++;
  end

  always @(posedge CLKP)
    pump_edges++;

  always @(CLK or CLKC or CLKP)
    #0.1 if ((CLKC === 1'b1 || CLKP === 1'b1) && CLK !== 1'b1)
      fail("gated clock high while CLK is low");

  task automatic check_known(input string where);
    if ((^{CLKC, CLKP, READY}) === 1'bx) begin
      unknown_outputs++;
      $display("FAIL %t: unknown output at %s (CLKC %b CLKP %b READY %b)",
               $realtime, where, CLKC, CLKP, READY);
    end else if ({CLKC, CLKP, READY} !== 3'b000) begin
      failures++;
      $display("FAIL %t: output high at %s", $realtime, where);
    end
  endtask

  // SEQUENCES
  task automatic enable_for(input time duration);
    @(posedge CLK) #13 EN = 1'b1;
    #(duration);
  endtask

  task automatic disable_for(input time duration);
    @(posedge CLK) #27 EN = 1'b0;
    #5 check_known("disable");
    #(duration);
    check_known("end of disable");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "no +scenario given");

    EN = 1'bx;
    BELOW = 1'bx;
    #5 EN = 1'b0;
    #5 check_known("reset with CLK unknown");
    #200 check_known("reset with CLK running");
    BELOW = 1'b0;

    if (scenario == "reset") begin
      BELOW = 1'b1;
      repeat (10) @(negedge CLK) check_known("EN low");
    end else if (scenario == "decided") begin
      random_decisions = 1'b1;
      enable_for(6us);
      disable_for(1us);
      enable_for(6us);
      if (pump_edges < 10)
        fail($sformatf("only %0d pump edges", pump_edges));
    end else if (scenario == "stale") begin
      decisions = '{1, 1, 1, 1, 1, 1, 1, 1};
      enable_for(500ns);
      disable_for(2us);
      if (BELOW !== 1'b1)
        fail("BELOW should be left high through the disable");
      decisions = '{0, 0, 1, 0};
      pump_edges = 0;
      enable_for(400ns);
      if (pump_edges != 0)
        fail($sformatf("%0d pump edges from the stale decision", pump_edges));
      #600ns;
      if (pump_edges != 1)
        fail($sformatf("%0d pump edges after the fresh decisions, expected 1", pump_edges));
    end else if (scenario == "no_reference") begin
      stuck_above = 1'b1;
      enable_for(20us);
      if (pump_edges != 0)
        fail("pump edge without a decision to pump");
      if (READY !== 1'b0)
        fail("READY high with every decision above");
    end else if (scenario == "ready") begin
      decisions = '{0, 0, 1, 1, 0};
      enable_for(500ns);
      if (READY !== 1'b0)
        fail("READY high before a blocked edge after a passed one");
      #300ns;
      if (READY !== 1'b1)
        fail("READY low after a passed edge and a blocked one");
      if (pump_edges != 2)
        fail($sformatf("%0d pump edges, expected 2", pump_edges));
      disable_for(300ns);
    end else begin
      $fatal(1, "unknown scenario %s", scenario);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
