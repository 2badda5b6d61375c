`timescale 1ns / 1ps

module logic_tb #(
    parameter real VREF = 1.2  // V, 0 for the cases without a reference
);

  logic CLK = 1'b0;
  logic EN;
  wire  BELOW;
  wire  CLKC;
  wire  CLKP;
  wire  READY;
  wire  CLEAR;
  real  vout;
  real  supply_charge;

  pulse_skip logic_dut (.*);

  agrafe_pump_model #(.VREF(VREF), .ILOAD(0.0)) model (
      .CLK, .CLKC, .CLKP, .CLEAR, .BELOW, .VOUT(vout), .QSUPPLY(supply_charge)
  );

  string test_case;
  int    failures = 0;
  int    unknown_outputs = 0;

  always #50 CLK = ~CLK;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %t: %s", $realtime, what);
  endtask

  // REFERENCE
  // A pump edge passes when the last evaluation since enable said "below", and READY rises
  // at the first edge that such a decision blocks after one has passed.
  bit  evaluated;
  bit  passed;
  bit  ready_expected;
  bit  pump_expected;
  int  pump_edges;
  int  ready_rises;
  real enabled_at;
  real disabled_at;

  always @(EN)
    if (EN !== 1'b1) begin
      evaluated      = 1'b0;
      passed         = 1'b0;
      ready_expected = 1'b0;
      disabled_at    = $realtime;
    end else begin
      enabled_at = $realtime;
    end

  always @(negedge CLKC)
    if (EN === 1'b1)
      evaluated = 1'b1;

  always @(posedge CLK) begin
    pump_expected = EN === 1'b1 && evaluated && BELOW === 1'b1;
    if (EN === 1'b1 && evaluated && BELOW === 1'b0 && passed)
      ready_expected = 1'b1;
    if (pump_expected)
      passed = 1'b1;
    #5;
    if (EN !== 1'b1)
      pump_expected = 1'b0;
    if (CLKP !== pump_expected)
      fail($sformatf("CLKP %b, expected %b", CLKP, pump_expected));
    if (READY !== ready_expected)
      fail($sformatf("READY %b, expected %b", READY, ready_expected));
  end

  // The comparator's latch must read "do not pump" from the fall of EN until the first
  // evaluation after enable, whatever the StrongARM held through the disable. It counts only
  // where the pump gate closes. An edge less than 5 ns after EN falls is left out, because
  // CLEAR follows EN through the reset of fresh and two cells (3 ns in the unit-delay netlist),
  // and EN holds the pump gate in reset at that edge itself.
  always @(posedge CLK)
    if (!evaluated && BELOW !== 1'b0 && $realtime - disabled_at >= 5)
      fail($sformatf("BELOW %b before the first evaluation after enable", BELOW));

  // GATED CLOCKS
  // Each pulse of CLKC and CLKP starts with a rising edge of CLK and lasts its high time,
  // unless EN cuts it.
  real clk_rose;
  real clkc_rose;
  real clkp_rose;

  always @(posedge CLK)
    clk_rose = $realtime;

  always @(posedge CLKC) begin
    clkc_rose = $realtime;
    if ($realtime - clk_rose > 5)
      fail($sformatf("CLKC rose %.1f ns after CLK", $realtime - clk_rose));
  end

  always @(posedge CLKP) begin
    clkp_rose = $realtime;
    pump_edges++;
    if ($realtime - clk_rose > 5)
      fail($sformatf("CLKP rose %.1f ns after CLK", $realtime - clk_rose));
  end

  always @(negedge CLKC)
    if (EN === 1'b1 && $realtime - clkc_rose < 45)
      fail($sformatf("CLKC pulse of %.1f ns", $realtime - clkc_rose));

  always @(negedge CLKP)
    if (EN === 1'b1 && $realtime - clkp_rose < 45)
      fail($sformatf("CLKP pulse of %.1f ns", $realtime - clkp_rose));

  // KNOWN OUTPUTS
  wire [3:0] outputs = {CLKC, CLKP, READY, CLEAR};

  always @(posedge CLK or negedge CLK)
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("FAIL %t: unknown output (CLKC %b CLKP %b READY %b CLEAR %b)",
               $realtime, CLKC, CLKP, READY, CLEAR);
    end

  // REGULATION
  // From the rise of READY until EN falls the output stays within the specification's 3.8 to
  // 4.2 V.
  real vout_at_ready;
  real vout_lowest;
  real vout_highest;
  real ready_after;
  bit  out_of_range;

  initial begin
    vout_at_ready = 1e9;
    vout_lowest   = 1e9;
    vout_highest  = -1e9;
  end

  always @(posedge READY) begin
    ready_rises++;
    if (vout < 3.8)
      fail($sformatf("READY rose with VOUT at %.3f V", vout));
    vout_at_ready = vout < vout_at_ready ? vout : vout_at_ready;
    ready_after = $realtime - enabled_at;
  end

  always @(posedge CLK)
    if (READY === 1'b1 && EN === 1'b1) begin
      vout_lowest  = vout < vout_lowest ? vout : vout_lowest;
      vout_highest = vout > vout_highest ? vout : vout_highest;
      if ((vout < 3.8 || vout > 4.2) && !out_of_range)
        fail($sformatf("VOUT %.3f V with READY high", vout));
      out_of_range = vout < 3.8 || vout > 4.2;
    end

  // SEQUENCES
  // EN rises and falls at these delays after a rising edge of CLK, with the clock high up to 50 ns.
  real phases[9] = '{0.0, 1.0, 13.0, 25.0, 49.0, 50.0, 51.0, 75.0, 99.0};

  task automatic enable_at(input real phase);
    @(posedge CLK) #(phase) EN = 1'b1;
  endtask

  task automatic disable_at(input real phase);
    @(posedge CLK) #(phase) EN = 1'b0;
  endtask

  task automatic expect_ready(input string where);
    if (READY !== 1'b1)
      fail($sformatf("READY low %s", where));
  endtask

  // Waits up to 20 us for a decision to pump with READY high, then stops the macro before the
  // edge that it would pass.
  task automatic disable_on_pump();
    int cycles = 0;
    do begin
      @(negedge CLK) #10;
      cycles++;
    end while ((BELOW !== 1'b1 || READY !== 1'b1) && cycles < 200);
    if (cycles == 200)
      fail("no decision to pump with READY high in 20 us");
    EN = 1'b0;
  endtask

  // Waits up to 20 us for a rising edge of CLK that the loop skips with READY high, then stops
  // the macro in that cycle.
  task automatic disable_on_skip();
    int cycles = 0;
    do begin
      @(posedge CLK) #5;
      cycles++;
    end while ((CLKP !== 1'b0 || READY !== 1'b1) && cycles < 200);
    if (cycles == 200)
      fail("no skipped cycle with READY high in 20 us");
    #22 EN = 1'b0;
  endtask

  task automatic report(input bit with_ready);
    $display("pump_edges = %0d", pump_edges);
    $display("ready_rises = %0d", ready_rises);
    if (with_ready && ready_rises > 0) begin
      $display("ready_after_us = %.3f", ready_after / 1000);
      $display("vout_at_ready = %.4f", vout_at_ready);
      $display("vout_lowest = %.4f", vout_lowest);
      $display("vout_highest = %.4f", vout_highest);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    if (!$value$plusargs("case=%s", test_case))
      $fatal(1, "no +case given");

    if ((VREF == 0.0) != (test_case == "no_reference" || test_case == "unresolved"))
      $fatal(1, "case %s does not run with VREF at %.1f V", test_case, VREF);

    // POWER-UP
    // The flops and latches start unknown until EN is low. In the unresolved case the
    // comparator's latch starts at "below", as the transistors powered up without VREF.
    if (test_case == "unresolved")
      model.latch = 1'b1;
    #1 EN = 1'b0;
    #1000;

    if (test_case == "regulation_0u" || test_case == "regulation_5u") begin
      model.load_current = test_case == "regulation_5u" ? 5e-6 : 0.0;
      enable_at(13);
      #40us;
      expect_ready("40 us after enable");
      if (ready_rises != 1)
        fail($sformatf("READY rose %0d times", ready_rises));
      pump_edges = 0;
      #30us;
      if (pump_edges == 0)
        fail("no pump edge in 30 us of regulation");
      report(1'b1);

    end else if (test_case == "enable_phase") begin
      model.load_current = 5e-6;
      foreach (phases[index]) begin
        enable_at(phases[index]);
        #12us;
        expect_ready($sformatf("12 us after enable %.0f ns past a CLK edge", phases[index]));
        disable_at(phases[(index + 4) % $size(phases)]);
        #3us;
      end
      report(1'b1);

    end else if (test_case == "reenable_below_low") begin
      model.load_current = 5e-6;
      enable_at(13);
      #10us;
      repeat (3) begin
        disable_on_pump();
        #2us;
        enable_at(13);
        #10us;
        expect_ready("10 us after re-enable");
      end
      report(1'b1);

    end else if (test_case == "disable_on_skip") begin
      model.load_current = 5e-6;
      enable_at(13);
      #10us;
      disable_on_skip();
      #2us;
      enable_at(13);
      #10us;
      expect_ready("10 us after a 2 us disable");
      disable_on_skip();
      #10us;
      enable_at(13);
      #15us;
      expect_ready("15 us after a 10 us disable");
      report(1'b1);

    end else if (test_case == "no_reference") begin
      model.load_current = 5e-6;
      enable_at(13);
      #20us;
      disable_at(27);
      #2us;
      enable_at(63);
      #20us;
      if (pump_edges != 0 || ready_rises != 0)
        fail($sformatf("%0d pump edges and %0d READY rises with VREF at 0", pump_edges, ready_rises));
      report(1'b0);

    end else if (test_case == "unresolved") begin
      model.load_current = 5e-6;
      enable_at(13);
      #10us;
      disable_at(27);
      #500ns;
      enable_at(75);
      #10us;
      if (pump_edges != 0 || ready_rises != 0)
        fail($sformatf("%0d pump edges and %0d READY rises with every evaluation unresolved",
                       pump_edges, ready_rises));
      report(1'b0);

    end else begin
      $fatal(1, "unknown case %s", test_case);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
