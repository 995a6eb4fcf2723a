`timescale 1ns / 1ps

module sequencer (
  input  logic EN,
  input  logic CLK,
  input  logic RST_N,
  input  logic BIAS_OK,
  input  logic VDD_OK,
  input  logic VOUT_LOW,
  output logic EN_BIAS,
  output logic EN_AMP,
  output logic EN_PASS,
  output logic PG,
  output logic FAULT
);

  localparam int BIAS_SETTLE = 12;
  localparam int AMP_SETTLE = 5;
  localparam int PG_FILTER = 4;
  localparam int PG_DROP = 2;
  localparam int BIAS_TIMEOUT = 40;
  localparam int PG_TIMEOUT = 100;

  // step timer
  // A maximal-length LFSR starting from zero stands in for a binary counter,
  // because it needs one gate where a counter needs an incrementer. Its
  // period is 127 clocks.
  function automatic logic [6:0] timer_step(input logic [6:0] state);
    timer_step = {state[5:0], state[6] ~^ state[5]};
  endfunction

  function automatic logic [6:0] timer_after(input int clocks);
    timer_after = '0;
    for (int i = 0; i < clocks; i++)
      timer_after = timer_step(timer_after);
  endfunction

  localparam logic [6:0] AMP_DONE = timer_after(AMP_SETTLE - 1);
  localparam logic [6:0] BIAS_LATE = timer_after(BIAS_TIMEOUT - 1);
  localparam logic [6:0] PG_LATE = timer_after(PG_TIMEOUT - 1);

  // clock gate
  // No flip-flop toggles while EN is low, so deep sleep draws leakage only
  // whether or not CLK runs. The kit's cell latches EN while CLK is low.
  logic gated_clk;

  sg13g2_lgcp_1 clock_gate (
    .CLK(CLK),
    .GATE(EN),
    .GCLK(gated_clk)
  );

  // enable synchroniser
  // EN low or RST_N low clears both stages at once. Every other flop is
  // reset by en_ready, so it is cleared without a clock and released two
  // clock edges after EN rises.
  logic clear_n;
  logic en_meta, en_ready;

  assign clear_n = EN & RST_N;

  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) begin
      en_meta  <= 1'b0;
      en_ready <= 1'b0;
    end else begin
      en_meta  <= 1'b1;
      en_ready <= en_meta;
    end
  end

  assign EN_BIAS = en_ready;

  // input synchronisers
  // BIAS_OK and VDD_OK clear their synchronisers as they fall and are taken
  // back on the clock, so a fall shorter than a clock period still sends the
  // sequence back to its bias step.
  logic [1:0] bias_sync, supply_sync, vout_low_sync;
  logic bias_clear_n, supply_clear_n;
  logic supply_ready, bias_ready, vout_ok;

  assign bias_clear_n = en_ready & BIAS_OK;
  assign supply_clear_n = en_ready & VDD_OK;

  always_ff @(posedge gated_clk or negedge bias_clear_n) begin
    if (!bias_clear_n)
      bias_sync <= '0;
    else
      bias_sync <= {bias_sync[0], 1'b1};
  end

  always_ff @(posedge gated_clk or negedge supply_clear_n) begin
    if (!supply_clear_n)
      supply_sync <= '0;
    else
      supply_sync <= {supply_sync[0], 1'b1};
  end

  always_ff @(posedge gated_clk or negedge en_ready) begin
    if (!en_ready)
      vout_low_sync <= '0;
    else
      vout_low_sync <= {vout_low_sync[0], VOUT_LOW};
  end

  assign supply_ready = supply_sync[1];
  assign bias_ready = bias_sync[1] && supply_ready;
  assign vout_ok = !vout_low_sync[1];

  // sequence
  // The step is held in EN_AMP, EN_PASS and pg_state. timer counts the clocks
  // since the step began, count the clocks for which the awaited input has
  // held: bias and supply before en_amp, VOUT good before PG, VOUT low
  // while PG is asserted.
  logic [6:0] timer, timer_next;
  logic [3:0] count, count_next;
  logic pg_state;
  logic amp_next, pass_next, pg_next, fault_next;
  logic holding, restart;

  assign holding = pg_state ? !vout_ok : EN_PASS ? vout_ok : bias_ready && !EN_AMP;
  assign count_next = holding && !restart ? count + 1'b1 : '0;

  assign amp_next = bias_ready && (EN_AMP || count == BIAS_SETTLE - 1);
  assign pass_next = bias_ready && (EN_PASS || EN_AMP && timer == AMP_DONE);
  assign pg_next = bias_ready && EN_PASS
                   && (pg_state ? !(holding && count == PG_DROP - 1)
                          : holding && count == PG_FILTER - 1);

  // the bias time-out runs only while the supply is in range, so a slow
  // supply ramp with EN high raises no fault
  assign fault_next = FAULT
                      || !EN_AMP && supply_ready && !bias_ready && timer == BIAS_LATE
                      || EN_PASS && !pg_state && timer == PG_LATE;

  assign restart = amp_next != EN_AMP || pass_next != EN_PASS || pg_next != pg_state
                   || !EN_AMP && !supply_ready;
  assign timer_next = restart ? '0 : timer_step(timer);

  always_ff @(posedge gated_clk or negedge en_ready) begin
    if (!en_ready) begin
      EN_AMP   <= 1'b0;
      EN_PASS  <= 1'b0;
      pg_state <= 1'b0;
      FAULT    <= 1'b0;
      timer    <= '0;
      count    <= '0;
    end else begin
      EN_AMP   <= amp_next;
      EN_PASS  <= pass_next;
      pg_state <= pg_next;
      FAULT    <= fault_next;
      timer    <= timer_next;
      count    <= count_next;
    end
  end

  // power-good output
  // A supply or bias fault cuts the pass device at once through the
  // interlock, and VOUT can fall below the comparator threshold within
  // nanoseconds at full load, so power-good drops with the synchronisers'
  // clear and comes back only through the whole sequence.
  assign PG = pg_state && bias_ready;

endmodule
