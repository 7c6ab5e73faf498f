// dawnquad controller.
//
// dq_ctrl brings the PLL up and keeps it locked: band search by counting fb,
// loop close with lock detect and the vmon window, and the quadrature trim
// with the detector's two offset trims, at half or quarter rate with a trim
// code and an XOR-side offset kept for each. It runs on clk (ref/2) except for
// the fb counter and the reference watchdog, which run on fb and cross into clk
// as a Gray code and a handshake. After reset the controller starts on its own
// in tracking mode at half rate.
`timescale 1ns / 1ps

module dq_ctrl #(
  parameter int HOLD_CLK          = 200,
  parameter int SEARCH_SETTLE_CLK = 16,
  parameter int SEARCH_COUNT_CLK  = 256,
  parameter int WINDOW_CLK        = 32,
  parameter int BLANK_CLK         = 250,
  parameter int CLOSE_WINDOWS     = 16,
  parameter int DECIDE_CLK        = 12,
  parameter int TRACK_RUN         = 4,
  parameter int WATCHDOG_FB       = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       dec,
  input  logic       low,
  input  logic       high,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [3:0] band,
  output logic [5:0] trim,
  output logic [5:0] qtrim,
  output logic       hold,
  output logic       chop,
  output logic       swap,
  /* verilator lint_off SYMRSVDWORD */
  output logic       short,
  /* verilator lint_on SYMRSVDWORD */
  output logic [4:0] ofs,
  output logic [4:0] xofs,
  output logic       narrow,
  output logic       rate,
  output logic       qed_en,
  output logic       pd,
  output logic       lock,
  output logic       err,
  output logic [7:0] reg_rdata
);

  localparam int WIDTH = 10;

  logic             clk_rst_n;
  logic             clk_toggle;
  logic [WIDTH-1:0] count_gray;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] count_now;
  logic             ref_lost;
  logic             lost_ack;
  logic             low_q;
  logic             high_q;

  logic [1:0]       mode;
  logic             start;
  logic             start_taken;
  logic             auto_relock;
  logic             trim_track;
  logic             rate_request;
  logic             page;
  logic             band_override;
  logic [3:0]       override_band;
  logic [1:0]       trim_override;
  logic [1:0][5:0]  override_trim;
  logic [1:0]       xofs_override;
  logic [1:0][4:0]  override_xofs;

  logic             window_end;
  logic             count_ok;
  logic             count_fast;
  logic             flag_low;
  logic             flag_high;
  logic             blanking;
  logic             settled;
  logic             railed_low;
  logic             railed_high;
  logic             slipped;
  logic             lock_restart;
  logic             blank_start;

  logic             locked;
  logic             err_band;
  logic             err_trim;
  logic [3:0]       state;
  logic             lol_event;
  logic             offset_start;
  logic             trim_start;
  logic             switch_rate;
  logic             paged_err_trim;
  logic [5:0]       paged_trim;
  logic [4:0]       paged_xofs;
  logic             track;
  logic             trim_busy;
  logic [WIDTH-1:0] search_count;

  // Reset release and clk toggle
  dq_sync reset_sync (.clk, .rst_n, .d(1'b1), .q(clk_rst_n));

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n)
      clk_toggle <= 1'b0;
    else
      clk_toggle <= !clk_toggle;

  // fb domain
  dq_fb_counter #(
    .WIDTH(WIDTH),
    .WATCHDOG_FB(WATCHDOG_FB)
  ) fb_counter (
    .fb,
    .rst_n,
    .clk_toggle,
    .lost_ack,
    .count_gray,
    .ref_lost
  );

  // Gray crossing
  dq_sync #(.WIDTH(WIDTH)) gray_cell (.clk, .rst_n(clk_rst_n), .d(count_gray), .q(gray_sync));

  always_comb begin
    count_now[WIDTH-1] = gray_sync[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      count_now[i] = count_now[i+1] ^ gray_sync[i];
  end

  // vmon flags change about 124 ps after a rising clk at fast, so these two
  // flops need a hold time below that in the flow.
  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      low_q  <= 1'b0;
      high_q <= 1'b0;
    end else begin
      low_q  <= low;
      high_q <= high;
    end

  dq_regs regs (
    .clk,
    .rst_n(clk_rst_n),
    .reg_addr,
    .reg_wdata,
    .reg_we,
    .start_taken,
    .lol_event,
    .locked,
    .err_band,
    .err_trim,
    .state,
    .band,
    .paged_err_trim,
    .paged_trim,
    .paged_xofs,
    .count(search_count),
    .mode,
    .start,
    .auto_relock,
    .trim_track,
    .rate_request,
    .page,
    .band_override,
    .override_band,
    .trim_override,
    .override_trim,
    .xofs_override,
    .override_xofs,
    .reg_rdata
  );

  dq_lock #(
    .WIDTH(WIDTH),
    .WINDOW_CLK(WINDOW_CLK),
    .BLANK_CLK(BLANK_CLK)
  ) lock_detect (
    .clk,
    .rst_n(clk_rst_n),
    .restart(lock_restart),
    .blank_start,
    .narrow,
    .count_now,
    .low(low_q),
    .high(high_q),
    .window_end,
    .count_ok,
    .count_fast,
    .flag_low,
    .flag_high,
    .blanking,
    .settled,
    .railed_low,
    .railed_high,
    .slipped
  );

  dq_seq #(
    .HOLD_CLK(HOLD_CLK),
    .SEARCH_SETTLE_CLK(SEARCH_SETTLE_CLK),
    .SEARCH_COUNT_CLK(SEARCH_COUNT_CLK),
    .CLOSE_WINDOWS(CLOSE_WINDOWS),
    .WIDTH(WIDTH)
  ) sequencer (
    .clk,
    .rst_n(clk_rst_n),
    .mode,
    .start,
    .auto_relock,
    .trim_track,
    .rate_request,
    .rate,
    .band_override,
    .override_band,
    .count_now,
    .window_end,
    .count_ok,
    .count_fast,
    .flag_low,
    .flag_high,
    .blanking,
    .settled,
    .railed_low,
    .railed_high,
    .slipped,
    .ref_lost,
    .trim_busy,
    .band,
    .hold,
    .pd,
    .narrow,
    .locked,
    .err_band,
    .state,
    .start_taken,
    .lol_event,
    .lost_ack,
    .lock_restart,
    .blank_start,
    .offset_start,
    .trim_start,
    .switch_rate,
    .track,
    .search_count
  );

  dq_trim #(
    .DECIDE_CLK(DECIDE_CLK),
    .TRACK_RUN(TRACK_RUN)
  ) trim_control (
    .clk,
    .rst_n(clk_rst_n),
    .offset_start,
    .trim_start,
    .switch_rate,
    .track,
    .page,
    .override(trim_override),
    .override_trim,
    .xofs_override,
    .override_xofs,
    .dec,
    .trim,
    .qtrim,
    .rate,
    .ofs,
    .xofs,
    .chop,
    .swap,
    .short,
    .busy(trim_busy),
    .detector_on(qed_en),
    .err_trim,
    .paged_err_trim,
    .paged_trim,
    .paged_xofs
  );

  // The watchdog drops lock straight from the fb domain, because clk has
  // stopped with the reference and nothing in its own domain can move.
  assign lock = locked && !ref_lost;
  assign err  = err_band || err_trim;

endmodule
