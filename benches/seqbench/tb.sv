`timescale 1ns / 1ps

module seqbench;
  real VDD = 0.0, VDDL = 0.0, VSS = 0.0, VREF = 0.0, ILOAD = 0.0;
  logic EN = 1'bx, CLK = 1'bx, RST_N = 1'bx;
  real VOUT;
  wire PG, FAULT;

  arireg_model dut (.*);

  localparam real CLOCK_OFFSET = 0.25;
  localparam int SYNC = 2;
  localparam int BIAS_HOLD = 12;
  localparam int AMP_WAIT = 5;
  localparam int PG_GOOD = 4;
  localparam int PG_LOW = 2;
  localparam int BIAS_TIMEOUT = 40;
  localparam int PG_TIMEOUT = 100;

  int failures = 0;
  int unknown_outputs = 0;
  string case_name = "reset";

  // clock
  // Edges sit a quarter of a nanosecond off the model's 1 ns grid, so that
  // the model's outputs never change at a clock edge.
  bit clk_run = 0;
  int clocks = 0;
  realtime last_rise = -1.0;

  initial begin
    #(CLOCK_OFFSET);
    forever begin
      #50;
      if (clk_run) begin
        if (CLK === 1'b1)
          CLK = 1'b0;
        else begin
          CLK = 1'b1;
          clocks++;
          last_rise = $realtime;
        end
      end
    end
  end

  task automatic check(input string what, input bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %0.2f ns: %s: %s (en_bias %b en_amp %b en_pass %b PG %b FAULT %b)", $realtime, case_name,
               what, dut.en_bias, dut.en_amp, dut.en_pass, PG, FAULT);
    end else
      $display("ok %0.2f ns: %s: %s", $realtime, case_name, what);
  endtask

  // a change of a model output at a clock edge may be sampled at that edge
  // or at the next one, so one clock more is accepted then
  task automatic check_clocks(input string what, input int got, input int expected, input bit tie);
    string allowed;
    allowed = $sformatf("%0d", expected);
    if (tie)
      allowed = $sformatf("%0d or %0d", expected, expected + 1);
    check($sformatf("%s: %0d clocks, expected %s", what, got, allowed),
          got == expected || tie && got == expected + 1);
  endtask

  task automatic info(input string text);
    $display("info %0.2f ns: %s: %s", $realtime, case_name, text);
  endtask

  // event clocks
  // Each records the clock count when its net last changed; a model output
  // records the edges strictly before its change and whether one coincided.
  int en_rise, bias_at, amp_at, pass_at, pg_at, pg_fall_at, fault_at;
  int bias_ok_at, vdd_ok_at, vout_good_at, vout_bad_at;
  bit bias_ok_tie, vdd_ok_tie, vout_good_tie, vout_bad_tie;
  real vout_at_pg;

  always @(posedge dut.en_bias) bias_at = clocks;
  always @(posedge dut.en_amp) amp_at = clocks;
  always @(posedge dut.en_pass) pass_at = clocks;
  always @(posedge FAULT) fault_at = clocks;
  always @(negedge PG) pg_fall_at = clocks;
  always @(posedge PG) begin
    pg_at = clocks;
    vout_at_pg = VOUT;
  end

  // clock count at an input edge, and whether the edge fell on a clock edge
  task automatic stamp(output int at, output bit tie);
    realtime edge_time;
    edge_time = $realtime;
    #0.001;
    tie = last_rise == edge_time;
    at = clocks - tie;
  endtask

  always @(posedge dut.bias_ok) stamp(bias_ok_at, bias_ok_tie);
  always @(posedge dut.vdd_ok) stamp(vdd_ok_at, vdd_ok_tie);
  always @(negedge dut.vout_low) stamp(vout_good_at, vout_good_tie);
  always @(posedge dut.vout_low) stamp(vout_bad_at, vout_bad_tie);

  // order of the enables
  always @(dut.en_bias, dut.en_amp, dut.en_pass, PG, FAULT) begin
    #0.001;
    if (dut.en_amp === 1'b1 && dut.en_bias !== 1'b1)
      check("en_amp high without en_bias", 0);
    if (dut.en_pass === 1'b1 && dut.en_amp !== 1'b1)
      check("en_pass high without en_amp", 0);
    if (PG === 1'b1 && dut.en_pass !== 1'b1)
      check("PG high without en_pass", 0);
    if (FAULT === 1'b1 && dut.en_bias !== 1'b1)
      check("FAULT high without en_bias", 0);
  end

  // unknown outputs after reset, each counted once
  bit watching = 0;
  bit [5:0] unknown_seen = '0;

  task automatic note_unknown(input int index, input string name, input bit unknown);
    if (watching && unknown && !unknown_seen[index]) begin
      unknown_seen[index] = 1'b1;
      unknown_outputs++;
      $display("UNKNOWN %0.2f ns: %s: %s is unknown after reset", $realtime, case_name, name);
    end
  endtask

  always @(watching, dut.en_bias, dut.en_amp, dut.en_pass, PG, FAULT) begin
    note_unknown(0, "en_bias", $isunknown(dut.en_bias));
    note_unknown(1, "en_amp", $isunknown(dut.en_amp));
    note_unknown(2, "en_pass", $isunknown(dut.en_pass));
    note_unknown(3, "PG", $isunknown(PG));
    note_unknown(4, "FAULT", $isunknown(FAULT));
  end

  always @(watching, VOUT)
    note_unknown(5, "VOUT", VOUT != VOUT);

  // steps
  int waited;

  `define AWAIT(condition, limit) \
    for (waited = 0; waited < (limit) && !(condition); waited++) @(negedge CLK)

  function automatic int later(input int first, input int second);
    return first > second ? first : second;
  endfunction

  task automatic clocks_pass(input int count);
    repeat (count) @(negedge CLK);
  endtask

  function automatic bit all_low();
    return {dut.en_bias, dut.en_amp, dut.en_pass, PG, FAULT} === 5'b0;
  endfunction

  // every case starts from sleep, with the model driving the sequencer
  task automatic start_case(input string name);
    case_name = name;
    release dut.bias_ok;
    release dut.vdd_ok;
    release dut.vout_low;
    RST_N = 1'b1;
    VDD = 3.3;
    clk_run = 1;
    @(negedge CLK) EN = 1'b0;
    clocks_pass(20);
  endtask

  task automatic raise_en();
    @(negedge CLK) EN = 1'b1;
    en_rise = clocks;
  endtask

  // EN_AMP after the later of EN_BIAS, BIAS_OK and VDD_OK, EN_PASS after
  // EN_AMP, PG after VOUT good or EN_PASS, whichever was later
  task automatic check_sequence(input string step);
    int reference;
    bit tie;
    reference = later(bias_at, later(bias_ok_at, vdd_ok_at));
    tie = bias_ok_at == reference && bias_ok_tie || vdd_ok_at == reference && vdd_ok_tie;
    check_clocks({step, "EN_AMP after BIAS_OK and VDD_OK"}, amp_at - reference, SYNC + BIAS_HOLD, tie);
    check_clocks({step, "EN_PASS after EN_AMP"}, pass_at - amp_at, AMP_WAIT, 0);
    if (vout_good_at + SYNC > pass_at)
      check_clocks({step, "PG after VOUT good"}, pg_at - vout_good_at, SYNC + PG_GOOD, vout_good_tie);
    else
      check_clocks({step, "PG after EN_PASS, VOUT good before it"}, pg_at - pass_at, PG_GOOD, 0);
  endtask

  // freezes the clock at the given level, lowers EN or RST_N and checks that
  // every output is cleared at once and stays so
  task automatic clear_without_clock(input string step, input bit level, input bit by_reset);
    if (level)
      @(posedge CLK);
    else
      @(negedge CLK);
    clk_run = 0;
    #20;
    if (by_reset)
      RST_N = 1'b0;
    else
      EN = 1'b0;
    #1 check({"every output low 1 ns after ", by_reset ? "RST_N" : "EN", " fell, ", step,
              level ? ", clock held high" : ", clock held low"}, all_low());
    #300 check({"every output still low 300 ns later, ", step}, all_low());
    clk_run = 1;
  endtask

  int gated_edges;
  always @(posedge dut.u_sequencer.gated_clk) gated_edges++;

  initial begin
    #2000000;
    $display("TIMEOUT %0.2f ns: %s: the bench did not reach its end", $realtime, case_name);
    $finish(0);
  end

  initial begin
    // reset test: every logic input unknown, supplies off
    force dut.bias_ok = 1'bx;
    force dut.vdd_ok = 1'bx;
    force dut.vout_low = 1'bx;
    #100 RST_N = 1'b0;
    #100 EN = 1'b0;
    #10 watching = 1;
    release dut.bias_ok;
    release dut.vdd_ok;
    release dut.vout_low;
    CLK = 1'b0;
    clk_run = 1;
    VDDL = 1.2;
    VDD = 3.3;
    VREF = 0.6;
    #500 RST_N = 1'b1;
    clocks_pass(10);
    check("every output low after reset, EN low", all_low());

    // normal wake-up
    start_case("wake-up");
    raise_en();
    `AWAIT(PG === 1'b1, 400);
    check("PG reached", PG === 1'b1);
    check_clocks("EN_BIAS after EN", bias_at - en_rise, SYNC, 0);
    check_sequence("");
    check("VOUT above 1.14 V when PG rose", vout_at_pg >= 1.14);
    clocks_pass(20);
    check("PG held, no FAULT", PG === 1'b1 && FAULT === 1'b0);
    info($sformatf("EN_BIAS %0d, BIAS_OK %0d, VDD_OK %0d, EN_AMP %0d, EN_PASS %0d, VOUT good %0d, PG %0d clocks after EN",
                   bias_at - en_rise, bias_ok_at - en_rise, vdd_ok_at - en_rise, amp_at - en_rise,
                   pass_at - en_rise, vout_good_at - en_rise, pg_at - en_rise));

    // EN low at every step, without a clock
    start_case("EN low at the bias step");
    force dut.bias_ok = 1'b0;
    raise_en();
    `AWAIT(dut.en_bias === 1'b1, 10);
    clocks_pass(5);
    check("at the bias step", dut.en_bias === 1'b1 && dut.en_amp === 1'b0);
    clear_without_clock("bias step", 0, 0);
    gated_edges = 0;
    clocks_pass(20);
    check("no gated clock edge in 20 clocks of sleep", gated_edges == 0);

    start_case("EN low at the amplifier step");
    raise_en();
    `AWAIT(dut.en_amp === 1'b1, 100);
    check("at the amplifier step", dut.en_amp === 1'b1 && dut.en_pass === 1'b0);
    clear_without_clock("amplifier step", 1, 0);

    start_case("EN low at the pass step");
    raise_en();
    `AWAIT(dut.en_pass === 1'b1, 100);
    check("at the pass step", dut.en_pass === 1'b1 && PG === 1'b0);
    clear_without_clock("pass step", 0, 0);

    start_case("EN low after power-good");
    raise_en();
    `AWAIT(PG === 1'b1, 400);
    check("power-good", PG === 1'b1);
    clear_without_clock("power-good", 1, 0);
    gated_edges = 0;
    clocks_pass(20);
    check("no gated clock edge in 20 clocks of sleep", gated_edges == 0);

    start_case("EN low with FAULT");
    force dut.vout_low = 1'b1;
    raise_en();
    `AWAIT(FAULT === 1'b1, 400);
    check("FAULT raised", FAULT === 1'b1);
    clear_without_clock("FAULT", 0, 0);

    // BIAS_OK late
    start_case("BIAS_OK late, VDD_OK low");
    force dut.bias_ok = 1'b0;
    force dut.vdd_ok = 1'b0;
    raise_en();
    clocks_pass(150);
    check("no FAULT in 150 clocks with VDD_OK low", FAULT === 1'b0 && dut.en_amp === 1'b0);

    case_name = "BIAS_OK late, VDD_OK high";
    release dut.vdd_ok;
    `AWAIT(dut.vdd_ok === 1'b1, 10);
    clocks_pass(30);
    force dut.vdd_ok = 1'b0;
    clocks_pass(3);
    release dut.vdd_ok;
    `AWAIT(dut.vdd_ok === 1'b1, 10);
    check("no FAULT after 30 clocks and a VDD_OK drop", FAULT === 1'b0);
    `AWAIT(FAULT === 1'b1, 100);
    check("FAULT raised", FAULT === 1'b1);
    check_clocks("FAULT after VDD_OK", fault_at - vdd_ok_at, SYNC + BIAS_TIMEOUT, vdd_ok_tie);
    check("no EN_AMP without BIAS_OK", dut.en_amp === 1'b0);

    case_name = "BIAS_OK after the time-out";
    release dut.bias_ok;
    `AWAIT(PG === 1'b1, 400);
    check("PG reached", PG === 1'b1);
    check_sequence("");
    check("FAULT still high with PG", FAULT === 1'b1);
    clear_without_clock("power-good with FAULT", 1, 0);

    // BIAS_OK falling after power-good
    start_case("BIAS_OK falling");
    raise_en();
    `AWAIT(PG === 1'b1, 400);
    @(posedge CLK) #20 force dut.bias_ok = 1'b0;
    #1 check("PG low 1 ns after BIAS_OK fell", PG === 1'b0);
    #24 release dut.bias_ok;
    @(posedge CLK);
    @(negedge CLK) check("back at the bias step after a 25 ns fall",
                         dut.en_bias === 1'b1 && dut.en_amp === 1'b0 && dut.en_pass === 1'b0 && PG === 1'b0);
    `AWAIT(PG === 1'b1, 400);
    check("PG back", PG === 1'b1);
    check_sequence("again, ");
    check("no FAULT", FAULT === 1'b0);

    // VDD_OK falling
    start_case("VDD_OK falling");
    raise_en();
    `AWAIT(PG === 1'b1, 400);
    @(negedge CLK) #20 force dut.vdd_ok = 1'b0;
    #1 check("PG low 1 ns after VDD_OK fell", PG === 1'b0);
    #24 release dut.vdd_ok;
    @(posedge CLK);
    @(negedge CLK) check("back at the bias step after a 25 ns fall",
                         dut.en_bias === 1'b1 && dut.en_amp === 1'b0 && dut.en_pass === 1'b0 && PG === 1'b0);
    `AWAIT(PG === 1'b1, 400);
    check("PG back", PG === 1'b1);
    check_sequence("again, ");
    check("no FAULT", FAULT === 1'b0);

    case_name = "VDD below the monitor's trip";
    VDD = 2.6;
    `AWAIT(dut.vdd_ok === 1'b0, 10);
    check("VDD_OK fell", dut.vdd_ok === 1'b0);
    #1 check("PG low", PG === 1'b0);
    clocks_pass(100);
    check("held at the bias step for 100 clocks, no FAULT",
          dut.en_amp === 1'b0 && PG === 1'b0 && FAULT === 1'b0);
    VDD = 3.3;
    `AWAIT(PG === 1'b1, 400);
    check("PG back", PG === 1'b1);
    check_sequence("again, ");
    check("no FAULT", FAULT === 1'b0);

    // reference late: the monitor holds VDD_OK low while VREF is missing
    start_case("VREF late");
    VREF = 0.0;
    raise_en();
    clocks_pass(150);
    check("held at the bias step for 150 clocks without VREF, no FAULT",
          dut.vdd_ok === 1'b0 && dut.en_amp === 1'b0 && PG === 1'b0 && FAULT === 1'b0);
    VREF = 0.6;
    `AWAIT(PG === 1'b1, 400);
    check("PG after VREF rose", PG === 1'b1);
    check("VOUT above 1.14 V when PG rose", vout_at_pg >= 1.14);
    check("no FAULT", FAULT === 1'b0);

    // reference low but present: VOUT and the power-good threshold follow it
    start_case("VREF at 0.5 V");
    VREF = 0.5;
    raise_en();
    `AWAIT(PG === 1'b1, 400);
    check("PG with VREF at 0.5 V", PG === 1'b1);
    check($sformatf("VOUT at PG (%.3f V) between 0.95 V and 1.02 V, below the 1.14 V of VREF at 0.6 V", vout_at_pg),
          vout_at_pg >= 0.95 && vout_at_pg <= 1.02);
    VREF = 0.6;

    // comparator reading VOUT low, then VOUT good, before en_pass
    start_case("VOUT low throughout");
    force dut.vout_low = 1'b1;
    raise_en();
    `AWAIT(FAULT === 1'b1, 400);
    check("FAULT raised", FAULT === 1'b1);
    check_clocks("FAULT after EN_PASS", fault_at - pass_at, PG_TIMEOUT, 0);
    check("PG never raised", pg_at < en_rise && PG === 1'b0);
    release dut.vout_low;

    start_case("VOUT good before en_pass");
    force dut.vout_low = 1'b0;
    raise_en();
    `AWAIT(dut.en_pass === 1'b1, 100);
    check("PG low when EN_PASS rose", pg_at < en_rise && PG === 1'b0);
    `AWAIT(PG === 1'b1, 20);
    check_clocks("PG after EN_PASS", pg_at - pass_at, PG_GOOD, 0);
    release dut.vout_low;

    // power-good falling after two VOUT_LOW samples
    start_case("VOUT low for one sample");
    raise_en();
    `AWAIT(PG === 1'b1, 400);
    clocks_pass(10);
    @(posedge CLK) #20 force dut.vout_low = 1'b1;
    @(posedge CLK) #20 force dut.vout_low = 1'b0;
    clocks_pass(10);
    check("PG held through one low sample", PG === 1'b1 && pg_at < vout_bad_at);

    case_name = "VOUT low";
    @(posedge CLK) #20 force dut.vout_low = 1'b1;
    `AWAIT(PG === 1'b0, 20);
    check("PG fell", PG === 1'b0);
    check_clocks("PG low after VOUT low", pg_fall_at - vout_bad_at, SYNC + PG_LOW, vout_bad_tie);
    check("EN_PASS held", dut.en_pass === 1'b1);
    clocks_pass(10);
    release dut.vout_low;
    `AWAIT(PG === 1'b1, 20);
    check_clocks("PG back after VOUT good", pg_at - vout_good_at, SYNC + PG_GOOD, vout_good_tie);
    check("no FAULT", FAULT === 1'b0);

    // RST_N
    start_case("RST_N after power-good");
    raise_en();
    `AWAIT(PG === 1'b1, 400);
    clear_without_clock("power-good", 0, 1);
    clocks_pass(20);
    check("every output low under reset with EN high and the clock running", all_low());
    @(negedge CLK) RST_N = 1'b1;
    en_rise = clocks;
    `AWAIT(PG === 1'b1, 400);
    check("PG after RST_N rose", PG === 1'b1);
    check_clocks("EN_BIAS after RST_N", bias_at - en_rise, SYNC, 0);
    check_sequence("");
    check("no FAULT", FAULT === 1'b0);

    start_case("RST_N with FAULT");
    force dut.vout_low = 1'b1;
    raise_en();
    `AWAIT(FAULT === 1'b1, 400);
    clear_without_clock("FAULT", 1, 1);
    release dut.vout_low;
    @(negedge CLK) RST_N = 1'b1;
    `AWAIT(PG === 1'b1, 400);
    check("PG after RST_N rose, FAULT cleared", PG === 1'b1 && FAULT === 1'b0);

    case_name = "end";
    watching = 0;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end
endmodule
