`timescale 1ns / 1ps

module pulse_skip_tb;

  logic CLK;
  logic EN;
  logic BELOW;
  wire  CLKC;
  wire  CLKP;
  wire  READY;
  wire  CLEAR;

  pulse_skip dut (.*);

  string scenario;
  int    failures = 0;
  int    unknown_outputs = 0;

  // COMPARATOR
  // The StrongARM decides when CLKC falls and holds the decision until CLKC rises again. It
  // also decides when EN falls and stops CLKC low, and holds that decision through the disable.
  // An unresolved evaluation, as with VREF missing, leaves both of its outputs high like the
  // reset phase does. Decisions come from the list first, then from an LFSR if
  // random_decisions is set, and say "above" otherwise.
  localparam int SAYS_ABOVE = 0;
  localparam int SAYS_BELOW = 1;
  localparam int UNRESOLVED = 2;

  int          decisions[$];
  logic [15:0] lfsr = 16'hace1;
  logic        random_decisions = 1'b0;
  logic        no_reference = 1'b0;
  int          strongarm = UNRESOLVED;
  logic        have_decision;
  logic        last_decision;

  function automatic int next_decision();
    if (no_reference)
      return UNRESOLVED;
    if (decisions.size() > 0)
      return decisions.pop_front();
    if (random_decisions) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      return lfsr[0];
    end
    return SAYS_ABOVE;
  endfunction

  always @(negedge CLKC) begin
    int decision;
    decision = next_decision();
    if (EN === 1'b1) begin
      have_decision = 1'b1;
      if (decision != UNRESOLVED)
        last_decision = decision == SAYS_BELOW;
    end
    strongarm <= #1 decision;
  end

  always @(posedge CLKC)
    strongarm <= #1 UNRESOLVED;

  // SR LATCH
  // CLEAR wins over a decision held on the set input.
  always @(CLEAR or strongarm)
    if (CLEAR === 1'b1)
      BELOW <= #1 1'b0;
    else if (CLEAR === 1'b0 && strongarm == SAYS_BELOW)
      BELOW <= #1 1'b1;
    else if (CLEAR === 1'b0 && strongarm == SAYS_ABOVE)
      BELOW <= #1 1'b0;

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
      last_decision  = 1'b0;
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

    // CLKC falls from unknown when EN goes low, which is an evaluation. Without VREF the
    // transistors power up with BELOW high, and that evaluation leaves it there.
    EN = 1'bx;
    no_reference = scenario == "no_reference";
    BELOW = no_reference ? 1'b1 : 1'bx;
    #5 EN = 1'b0;
    #5 check_known("reset with CLK unknown");
    #200 check_known("reset with CLK running");

    if (scenario == "reset") begin
      strongarm = SAYS_BELOW;
      repeat (10) @(negedge CLK) begin
        check_known("EN low");
        if (BELOW !== 1'b0)
          fail("BELOW not cleared while EN is low");
      end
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
      if (strongarm != SAYS_BELOW)
        fail("the StrongARM should hold a decision to pump through the disable");
      if (BELOW !== 1'b0)
        fail("BELOW not cleared through the disable");
      decisions = '{0, 0, 1, 0};
      pump_edges = 0;
      enable_for(400ns);
      if (pump_edges != 0)
        fail($sformatf("%0d pump edges from the stale decision", pump_edges));
      #600ns;
      if (pump_edges != 1)
        fail($sformatf("%0d pump edges after the fresh decisions, expected 1", pump_edges));
    end else if (scenario == "no_reference") begin
      if (BELOW !== 1'b0)
        fail("BELOW not cleared while EN is low");
      enable_for(20us);
      if (pump_edges != 0)
        fail($sformatf("%0d pump edges without a decision to pump", pump_edges));
      if (READY !== 1'b0)
        fail("READY high with every evaluation unresolved");
      if (BELOW !== 1'b0)
        fail("BELOW high with every evaluation unresolved");
    end else if (scenario == "stale_no_reference") begin
      decisions = '{1, 1, 1, 1, 1, 1, 1, 1};
      enable_for(500ns);
      disable_for(2us);
      if (strongarm != SAYS_BELOW)
        fail("the StrongARM should hold a decision to pump through the disable");
      no_reference = 1'b1;
      pump_edges = 0;
      enable_for(5us);
      if (pump_edges != 0)
        fail($sformatf("%0d pump edges from the stale decision", pump_edges));
      if (READY !== 1'b0)
        fail("READY high with every evaluation unresolved");
    end else if (scenario == "unresolved") begin
      decisions = '{1, UNRESOLVED, UNRESOLVED, 0, UNRESOLVED, UNRESOLVED, 1, 0};
      enable_for(1us);
      if (pump_edges != 4)
        fail($sformatf("%0d pump edges, expected 4", pump_edges));
      if (READY !== 1'b1)
        fail("READY low after a passed edge and a blocked one");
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
