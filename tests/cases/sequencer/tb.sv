`timescale 1ns / 1ps

module tb;
  logic EN = 1, CLK = 0, RST_N = 1, BIAS_OK = 0, VDD_OK = 0, VOUT_LOW = 1;
  logic clk_run = 1;
  wire EN_BIAS, EN_AMP, EN_PASS, PG, FAULT;
  int failures = 0;

  sequencer dut (.*);

  always #50 if (clk_run) CLK = ~CLK; else CLK = 0;

  task automatic check(input string what, input logic cond);
    if (!cond) begin
      failures++;
      $display("FAIL %0t ps: %s (bias %b amp %b pass %b pg %b fault %b)", $time, what,
               EN_BIAS, EN_AMP, EN_PASS, PG, FAULT);
    end else
      $display("ok   %0t ps: %s", $time, what);
    $fflush();
  endtask

  // posedges of the gated clock
  int gclk_edges = 0;
  always @(posedge dut.gated_clk) gclk_edges++;

  task automatic wake;
    @(negedge CLK);
    EN = 1;
    BIAS_OK = 1;
    VDD_OK = 1;
    VOUT_LOW = 1;
    wait (EN_PASS === 1);
    #300 VOUT_LOW = 0;
    wait (PG === 1);
  endtask

  int edges0;

  initial begin
    #200000 $display("FAIL watchdog");
    $finish;
  end

  initial begin
    #10 RST_N = 0;
    EN = 0;
    #110 RST_N = 1;
    #200;

    // case 1: ordinary wake-up
    wake();
    check("case 1 wake-up reaches PG without FAULT", PG === 1 && FAULT === 0);

    // case 2: VDD_OK low for 40 ns between two clock edges, VOUT collapses
    // because the interlock cut the pass device, and is back 2 us later
    @(posedge CLK);
    #20 VDD_OK = 0;
    VOUT_LOW = 1;
    #40 VDD_OK = 1;
    #1 check("case 2 PG low 1 ns after VDD_OK returns", PG === 0);
    #200 check("case 2 sequencer returned to the bias step", EN_AMP === 0 && EN_PASS === 0 && PG === 0);
    wait (EN_PASS === 1);
    check("case 2 PG still low when EN_PASS returns", PG === 0);
    #2000 VOUT_LOW = 0;
    wait (PG === 1);
    #500;

    // case 3: VDD_OK low for 250 ns (seen): return to the bias step
    @(posedge CLK);
    #20 VDD_OK = 0;
    VOUT_LOW = 1;
    #250 VDD_OK = 1;
    #200 check("case 3 sequencer returned to the bias step", EN_AMP === 0 && EN_PASS === 0);
    wait (EN_PASS === 1);
    #300 VOUT_LOW = 0;
    wait (PG === 1);
    check("case 3 PG back, no FAULT", FAULT === 0);

    // case 4: VOUT low for 12 us after PG: FAULT after 100 clocks, stays after recovery
    @(posedge CLK);
    #10 VOUT_LOW = 1;
    #12000;
    check("case 4 FAULT raised after VOUT low for 12 us with EN high", FAULT === 1);
    VOUT_LOW = 0;
    #1000 check("case 4 PG back, FAULT still high", PG === 1 && FAULT === 1);

    // case 5: EN falls while CLK high, then the clock runs on for 2 us
    wait (CLK === 1);
    #10 EN = 0;
    #1 check("case 5 EN low clears every output within 1 ns", {EN_BIAS, EN_AMP, EN_PASS, PG, FAULT} === 5'b0);
    edges0 = gclk_edges;
    #2000 check("case 5 no gated clock edge in 2 us of sleep", gclk_edges == edges0);
    check("case 5 every flop reset", dut.en_meta === 0 && EN_BIAS === 0);

    // case 6: EN rises while CLK high
    wait (CLK === 1);
    #10 EN = 1;
    edges0 = gclk_edges;
    wait (EN_BIAS === 1);
    $display("info case 6: EN_BIAS %0d gated edges after EN rose with CLK high", gclk_edges - edges0);
    check("case 6 EN_BIAS after exactly two gated edges", gclk_edges - edges0 == 2);
    EN = 0;
    #300;

    // case 7: EN rises 0.2 ns before a CLK rising edge
    wait (CLK === 1);
    wait (CLK === 0);
    #49.8 EN = 1;
    edges0 = gclk_edges;
    wait (EN_BIAS === 1);
    $display("info case 7: EN_BIAS %0d gated edges after EN rose 0.2 ns before CLK", gclk_edges - edges0);
    #300 EN = 0;
    #300;

    // case 8: 100 ns EN pulse, then re-enable
    @(negedge CLK);
    EN = 1;
    #100 EN = 0;
    #1 check("case 8 outputs clear after the short EN pulse", {EN_BIAS, EN_AMP, EN_PASS, PG, FAULT} === 5'b0);
    #200 wake();
    check("case 8 re-enable reaches PG", PG === 1 && FAULT === 0);

    // case 9: slow supply: VDD_OK low for 50 us with EN high, no FAULT
    EN = 0;
    VDD_OK = 0;
    BIAS_OK = 0;
    #300 @(negedge CLK) EN = 1;
    #50000 check("case 9 no FAULT with VDD_OK low for 50 us", FAULT === 0);
    VDD_OK = 1;
    #1000 BIAS_OK = 1;
    wait (EN_PASS === 1);
    #300 VOUT_LOW = 0;
    wait (PG === 1);
    check("case 9 PG after the late supply", FAULT === 0);

    $display("failures = %0d", failures);
    $finish;
  end

  always @(EN_BIAS or EN_AMP or EN_PASS or PG or FAULT)
    if ($time > 150 && ^{EN_BIAS, EN_AMP, EN_PASS, PG, FAULT} === 1'bx) begin
      failures++;
      $display("FAIL %0t ns: unknown output", $time);
    end
endmodule
