// Start-up sequencer and mode control.
//
// After reset or a start request the sequencer powers the analog blocks up
// with vctrl held at vsearch, searches the band by counting fb while the
// comparator's offset is trimmed, closes the loop, accepts lock inside the
// narrow vmon window and runs the quadrature trim. It then watches lock in
// tracking or frozen mode, and requests made during start-up wait for its end.
// A vmon flag at close, at acceptance or with auto_relock in tracking moves
// the band one code towards the centre of vctrl's range, and a second failure
// raises err_band. A rate change in tracking or frozen reruns the trim
// searches for the new rate with lock held low, and leaves band and loop alone.
`timescale 1ns / 1ps

module dq_seq #(
  parameter int HOLD_CLK          = 200,
  parameter int SEARCH_SETTLE_CLK = 16,
  parameter int SEARCH_COUNT_CLK  = 256,
  parameter int CLOSE_WINDOWS     = 16,
  parameter int WIDTH             = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [1:0]       mode,
  input  logic             start,
  input  logic             auto_relock,
  input  logic             trim_track,
  input  logic             rate_request,
  input  logic             rate,
  input  logic             band_override,
  input  logic [3:0]       override_band,
  input  logic [WIDTH-1:0] count_now,
  input  logic             window_end,
  input  logic             count_ok,
  input  logic             count_fast,
  input  logic             flag_low,
  input  logic             flag_high,
  input  logic             blanking,
  input  logic             settled,
  input  logic             railed_low,
  input  logic             railed_high,
  input  logic             slipped,
  input  logic             ref_lost,
  input  logic             trim_busy,
  output logic [3:0]       band,
  output logic             hold,
  output logic             pd,
  output logic             narrow,
  output logic             locked,
  output logic             err_band,
  output logic [3:0]       state,
  output logic             start_taken,
  output logic             lol_event,
  output logic             lost_ack,
  output logic             lock_restart,
  output logic             blank_start,
  output logic             offset_start,
  output logic             trim_start,
  output logic             switch_rate,
  output logic             track,
  output logic [WIDTH-1:0] search_count
);

  localparam int SEARCH_WINDOW = SEARCH_SETTLE_CLK + SEARCH_COUNT_CLK;
  localparam int TIMER_WIDTH   = $clog2((HOLD_CLK > SEARCH_WINDOW ? HOLD_CLK : SEARCH_WINDOW) + 1);
  localparam int TARGET        = 2 * SEARCH_COUNT_CLK;

  localparam logic [1:0] MODE_TRACKING = 2'd0;
  localparam logic [1:0] MODE_FROZEN   = 2'd1;

  typedef enum logic [3:0] {
    POWER_DOWN = 4'd0,
    BIAS       = 4'd1,
    SEARCH     = 4'd2,
    CLOSE      = 4'd3,
    ACCEPT     = 4'd4,
    RETRY      = 4'd5,
    TRIM       = 4'd6,
    TRACKING   = 4'd7,
    FROZEN     = 4'd8,
    FAILED     = 4'd9
  } state_t;

  state_t                 current;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             step;
  logic [3:0]             code;
  logic [3:0]             near_band;
  logic [WIDTH-1:0]       near_error;
  logic [WIDTH-1:0]       window_start;
  logic [WIDTH-1:0]       span;
  logic [WIDTH-1:0]       span_error;
  logic                   keep;
  logic [3:0]             code_next;
  logic                   full;
  logic                   retry_used;
  logic [4:0]             close_windows;
  logic                   restart_pulse;
  logic                   lost_sync;
  logic                   lost_event;
  logic                   idle;
  logic                   fresh;
  logic                   want_power_down;
  logic                   want_rate;

  assign state = current;

  // Outputs by state
  assign pd     = current == POWER_DOWN;
  assign hold   = current == POWER_DOWN || current == BIAS || current == SEARCH || current == RETRY;
  assign narrow = current == ACCEPT;
  assign track  = current == TRACKING && locked && trim_track;

  assign lock_restart = hold || restart_pulse;

  assign idle  = current == POWER_DOWN || current == TRACKING || current == FROZEN || current == FAILED;
  assign fresh = timer < TIMER_WIDTH'(2);

  assign want_power_down = mode != MODE_TRACKING && mode != MODE_FROZEN;
  assign want_rate       = (current == TRACKING || current == FROZEN) && rate_request != rate;

  // Search window arithmetic
  assign span       = count_now - window_start;
  assign span_error = span > WIDTH'(TARGET) ? span - WIDTH'(TARGET) : WIDTH'(TARGET) - span;
  assign keep       = span > WIDTH'(TARGET);
  assign code_next  = keep ? band : code;

  // Reference loss, acknowledged back to the fb domain
  dq_sync lost_cell (.clk, .rst_n, .d(ref_lost), .q(lost_sync));
  assign lost_event = lost_sync && !lost_ack;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current       <= POWER_DOWN;
      timer         <= '0;
      step          <= '0;
      code          <= '0;
      band          <= 4'd8;
      near_band     <= 4'd8;
      near_error    <= '0;
      window_start  <= '0;
      search_count  <= '0;
      full          <= 1'b0;
      retry_used    <= 1'b0;
      close_windows <= '0;
      locked        <= 1'b0;
      err_band      <= 1'b0;
      start_taken   <= 1'b0;
      lol_event     <= 1'b0;
      lost_ack      <= 1'b0;
      restart_pulse <= 1'b0;
      blank_start   <= 1'b0;
      offset_start  <= 1'b0;
      trim_start    <= 1'b0;
      switch_rate   <= 1'b0;
    end else begin
      timer         <= timer + 1'b1;
      start_taken   <= 1'b0;
      lol_event     <= 1'b0;
      restart_pulse <= 1'b0;
      blank_start   <= 1'b0;
      offset_start  <= 1'b0;
      trim_start    <= 1'b0;
      switch_rate   <= 1'b0;
      lost_ack      <= lost_sync;

      // Reference back after a loss
      if (lost_event && !hold) begin
        restart_pulse <= 1'b1;
        blank_start   <= 1'b1;
        if (locked) begin
          locked    <= 1'b0;
          lol_event <= 1'b1;
        end
      end

      case (current)
        BIAS:
          if (timer == TIMER_WIDTH'(HOLD_CLK - 1)) begin
            timer <= '0;
            if (full) begin
              current      <= SEARCH;
              step         <= '0;
              code         <= '0;
              band         <= band_override ? override_band : 4'd8;
              offset_start <= 1'b1;
            end else begin
              close_loop();
            end
          end

        // Binary search over four steps, then the nearer neighbour
        SEARCH:
          if (band_override) begin
            if (!fresh && !trim_busy)
              close_loop();
          end else begin
            if (timer == TIMER_WIDTH'(SEARCH_SETTLE_CLK - 1))
              window_start <= count_now;

            if (timer == TIMER_WIDTH'(SEARCH_WINDOW - 1)) begin
              timer        <= '0;
              search_count <= span;
              step         <= step + 1'b1;
              code         <= code_next;
              case (step)
                3'd0, 3'd1, 3'd2:
                  band <= code_next | (4'd4 >> step);
                3'd3: begin
                  near_band  <= band;
                  near_error <= span_error;
                  band       <= keep ? (band == 4'd15 ? band : band + 1'b1) : code_next;
                end
                default: begin
                  if (near_error <= span_error)
                    band <= near_band;
                  close_loop();
                end
              endcase
            end
          end

        // Loop closed, vmon blanked for its first BLANK_CLK
        CLOSE:
          if (!fresh) begin
            if (settled) begin
              current       <= ACCEPT;
              timer         <= '0;
              restart_pulse <= 1'b1;
            end else if (railed_low || railed_high) begin
              retry(railed_low);
            end else if (window_end && !blanking) begin
              close_windows <= close_windows + 1'b1;
              if (close_windows == 5'(CLOSE_WINDOWS - 1))
                retry(count_fast);
            end
          end

        // One window inside the narrow vmon thresholds
        ACCEPT:
          if (!fresh && window_end) begin
            if (count_ok && !flag_low && !flag_high) begin
              // A rate asked for meanwhile is switched in tracking next, so lock
              // waits for the new rate's searches rather than pulsing here
              locked <= rate_request == rate;
              if (full) begin
                current    <= TRIM;
                timer      <= '0;
                trim_start <= 1'b1;
              end else begin
                enter_mode();
              end
            end else begin
              retry(flag_low || !flag_high && count_fast);
            end
          end

        RETRY:
          if (timer == TIMER_WIDTH'(HOLD_CLK - 1))
            close_loop();

        TRIM:
          if (!fresh && !trim_busy)
            enter_mode();

        default: ;
      endcase

      // Requests and lock watch in the idle states
      if (idle) begin
        if (start) begin
          start_taken <= 1'b1;
          full        <= 1'b1;
          err_band    <= 1'b0;
          power_up();
        end else if (want_power_down) begin
          if (current != POWER_DOWN) begin
            current <= POWER_DOWN;
            locked  <= 1'b0;
          end
        end else if (current == POWER_DOWN) begin
          full <= 1'b0;
          power_up();
        end else if (want_rate) begin
          // Lock falls here without a lol_event, since the loop stays closed
          current     <= TRIM;
          timer       <= '0;
          locked      <= 1'b0;
          trim_start  <= 1'b1;
          switch_rate <= 1'b1;
        end else if (current == TRACKING && mode == MODE_FROZEN) begin
          current <= FROZEN;
        end else if (current == FROZEN && mode == MODE_TRACKING) begin
          current <= TRACKING;
        end

        // Lock detect's judgements are stale for one clk after a restart
        if (!start && !want_power_down && !want_rate && (current == TRACKING || current == FROZEN)
            && !lost_event && !restart_pulse) begin
          if (locked && (slipped || railed_low || railed_high)) begin
            locked    <= 1'b0;
            lol_event <= 1'b1;
          end else if (!locked && settled) begin
            locked <= 1'b1;
          end

          if (current == TRACKING && mode == MODE_TRACKING && auto_relock && (railed_low || railed_high)) begin
            full <= 1'b0;
            move_band(railed_low, 1'b0);
          end
        end
      end
    end

  // Hold falls and the blanking starts
  task automatic close_loop();
    current       <= CLOSE;
    timer         <= '0;
    close_windows <= '0;
    restart_pulse <= 1'b1;
    blank_start   <= 1'b1;
  endtask

  task automatic power_up();
    current    <= BIAS;
    timer      <= '0;
    locked     <= 1'b0;
    retry_used <= 1'b0;
  endtask

  // A vctrl at its low rail asks for a slower band, which is a higher code
  task automatic retry(input logic slower);
    move_band(slower, retry_used);
  endtask

  task automatic move_band(input logic slower, input logic used);
    locked <= 1'b0;
    if (used || slower && band == 4'd15 || !slower && band == 4'd0) begin
      current  <= FAILED;
      err_band <= 1'b1;
    end else begin
      current    <= RETRY;
      timer      <= '0;
      retry_used <= 1'b1;
      band       <= slower ? band + 1'b1 : band - 1'b1;
    end
  endtask

  // Start-up ends in the requested mode
  task automatic enter_mode();
    case (mode)
      MODE_TRACKING: current <= TRACKING;
      MODE_FROZEN:   current <= FROZEN;
      default: begin
        current <= POWER_DOWN;
        locked  <= 1'b0;
      end
    endcase
  endtask

endmodule
