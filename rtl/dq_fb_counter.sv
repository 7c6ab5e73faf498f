// Feedback counter and reference watchdog, both clocked by fb.
//
// A free-running binary count of fb edges is kept with its Gray code in a
// register, so that the clk domain can sample it at any time and see at most
// one bit in flight. The watchdog watches a toggle that the clk domain flips on
// every clk edge. When the toggle has not moved for WATCHDOG_FB fb cycles, the
// reference is taken as lost. ref_lost gates lock at once and stays set until
// the clk domain, running again, has acknowledged it and dropped lock itself.
`timescale 1ns / 1ps

module dq_fb_counter #(
  parameter int WIDTH       = 10,
  parameter int WATCHDOG_FB = 8
) (
  input  logic             fb,
  input  logic             rst_n,
  input  logic             clk_toggle,
  input  logic             lost_ack,
  output logic [WIDTH-1:0] count_gray,
  output logic             ref_lost
);

  localparam int IDLE_WIDTH = $clog2(WATCHDOG_FB + 1);

  logic                  fb_rst_n;
  logic [WIDTH-1:0]      count;
  logic [WIDTH-1:0]      count_next;
  logic                  toggle_sync;
  logic                  toggle_seen;
  logic                  ack_sync;
  logic                  armed;
  logic                  ref_missing;
  logic [IDLE_WIDTH-1:0] idle;

  dq_sync reset_sync (.clk(fb), .rst_n, .d(1'b1), .q(fb_rst_n));

  // Gray count
  assign count_next = count + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end

  // Reference watchdog
  dq_sync toggle_cell (.clk(fb), .rst_n(fb_rst_n), .d(clk_toggle), .q(toggle_sync));
  dq_sync ack_cell (.clk(fb), .rst_n(fb_rst_n), .d(lost_ack), .q(ack_sync));

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      toggle_seen <= 1'b0;
      armed       <= 1'b0;
      idle        <= '0;
      ref_missing <= 1'b0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;
      if (toggle_sync != toggle_seen) begin
        armed       <= 1'b1;
        idle        <= '0;
        ref_missing <= 1'b0;
      end else if (armed && idle == IDLE_WIDTH'(WATCHDOG_FB)) begin
        ref_missing <= 1'b1;
      end else if (armed) begin
        idle <= idle + 1'b1;
      end

      if (ref_missing)
        ref_lost <= 1'b1;
      else if (ack_sync)
        ref_lost <= 1'b0;
    end

endmodule
