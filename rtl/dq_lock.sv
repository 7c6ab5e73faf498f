// Lock detect on windows of WINDOW_CLK clk cycles.
//
// Each window takes the number of fb cycles from the Gray count and the vmon
// flags seen inside it. Runs of windows in a row give the sequencer its three
// judgements: settled (four windows on count with vctrl inside the window),
// railed (vmon flagged two windows in a row) and slipped (two windows off by
// SLIP_COUNT or more). vmon flags are ignored while the blanking count runs,
// and for three clk after narrow moves, while decisions made with the old
// thresholds still pass vmon and the input flops.
`timescale 1ns / 1ps

module dq_lock #(
  parameter int WIDTH       = 10,
  parameter int WINDOW_CLK  = 32,
  parameter int BLANK_CLK   = 250,
  parameter int LOCK_COUNT  = 2 * WINDOW_CLK,
  parameter int LOCK_SPAN   = 1,
  parameter int SLIP_COUNT  = 3,
  parameter int SETTLED_RUN = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             restart,
  input  logic             blank_start,
  input  logic             narrow,
  input  logic [WIDTH-1:0] count_now,
  input  logic             low,
  input  logic             high,
  output logic             window_end,
  output logic             count_ok,
  output logic             count_fast,
  output logic             flag_low,
  output logic             flag_high,
  output logic             blanking,
  output logic             settled,
  output logic             railed_low,
  output logic             railed_high,
  output logic             slipped
);

  localparam int TIMER_WIDTH = $clog2(WINDOW_CLK);
  localparam int BLANK_WIDTH = $clog2(BLANK_CLK + 1);
  localparam int RUN_WIDTH   = $clog2(SETTLED_RUN + 1);

  logic [TIMER_WIDTH-1:0] timer;
  logic [WIDTH-1:0]       start;
  logic [WIDTH-1:0]       span;
  logic [WIDTH-1:0]       error;
  logic [BLANK_WIDTH-1:0] blank;
  logic [1:0]             guard;
  logic                   narrow_seen;
  logic                   guarded;
  logic                   low_seen;
  logic                   high_seen;
  logic                   window_low;
  logic                   window_high;
  logic                   window_ok;
  logic                   window_off;
  logic [RUN_WIDTH-1:0]   good_run;
  logic [1:0]             off_run;
  logic [1:0]             low_run;
  logic [1:0]             high_run;

  assign blanking = blank != '0;

  // Window timing
  assign span  = count_now - start;
  assign error = span > WIDTH'(LOCK_COUNT) ? span - WIDTH'(LOCK_COUNT) : WIDTH'(LOCK_COUNT) - span;

  assign guarded     = guard != '0 || narrow != narrow_seen;
  assign window_low  = (low_seen || (low && !guarded)) && !blanking;
  assign window_high = (high_seen || (high && !guarded)) && !blanking;
  assign window_ok   = error <= WIDTH'(LOCK_SPAN);
  assign window_off  = error >= WIDTH'(SLIP_COUNT);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer       <= '0;
      start       <= '0;
      window_end  <= 1'b0;
      count_ok    <= 1'b0;
      count_fast  <= 1'b0;
      flag_low    <= 1'b0;
      flag_high   <= 1'b0;
      low_seen    <= 1'b0;
      high_seen   <= 1'b0;
      good_run    <= '0;
      off_run     <= '0;
      low_run     <= '0;
      high_run    <= '0;
    end else if (restart) begin
      timer      <= '0;
      start      <= count_now;
      window_end <= 1'b0;
      low_seen   <= 1'b0;
      high_seen  <= 1'b0;
      good_run   <= '0;
      off_run    <= '0;
      low_run    <= '0;
      high_run   <= '0;
    end else if (timer == TIMER_WIDTH'(WINDOW_CLK - 1)) begin
      timer      <= '0;
      start      <= count_now;
      window_end <= 1'b1;
      count_ok   <= window_ok;
      count_fast <= span > WIDTH'(LOCK_COUNT);
      flag_low   <= window_low;
      flag_high  <= window_high;
      low_seen   <= 1'b0;
      high_seen  <= 1'b0;

      if (window_ok && !window_low && !window_high)
        good_run <= good_run == RUN_WIDTH'(SETTLED_RUN) ? good_run : good_run + 1'b1;
      else
        good_run <= '0;

      off_run  <= window_off ? (off_run == 2'd2 ? off_run : off_run + 1'b1) : '0;
      low_run  <= window_low ? (low_run == 2'd2 ? low_run : low_run + 1'b1) : '0;
      high_run <= window_high ? (high_run == 2'd2 ? high_run : high_run + 1'b1) : '0;
    end else begin
      timer      <= timer + 1'b1;
      window_end <= 1'b0;
      low_seen   <= window_low;
      high_seen  <= window_high;
    end

  // A blanked window still counts towards settled, but settled waits for the
  // blanking to end, so lock is never judged on a window whose flags were
  // ignored alone.
  assign settled     = good_run == RUN_WIDTH'(SETTLED_RUN) && !blanking;
  assign railed_low  = low_run == 2'd2;
  assign railed_high = high_run == 2'd2;
  assign slipped     = off_run == 2'd2;

  // Blanking and narrow guard
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      blank       <= '0;
      guard       <= '0;
      narrow_seen <= 1'b0;
    end else begin
      if (blank_start)
        blank <= BLANK_WIDTH'(BLANK_CLK);
      else if (blanking)
        blank <= blank - 1'b1;

      narrow_seen <= narrow;
      if (narrow != narrow_seen)
        guard <= 2'd2;
      else if (guard != '0)
        guard <= guard - 1'b1;
    end

endmodule
