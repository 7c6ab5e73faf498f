// Comparator offset trim, quadrature trim search and tracker.
//
// The offset search sets ofs by successive approximation with the comparator
// inputs shorted. The quadrature search then runs two successive-approximation
// searches of the signed trim code, one with the inputs straight and one
// swapped, interleaved one decision at a time, and applies the mean of their
// results. The tracker steps the code once TRACK_RUN pairs in a row, each a
// straight and a swapped decision at the same code, agree on the direction.
// Every decision waits DECIDE_CLK for the detector's average to settle.
`timescale 1ns / 1ps

module dq_trim #(
  parameter int DECIDE_CLK = 12,
  parameter int TRACK_RUN  = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       offset_start,
  input  logic       trim_start,
  input  logic       track,
  input  logic       override,
  input  logic [5:0] override_trim,
  input  logic       dec,
  output logic [5:0] trim,
  output logic [4:0] ofs,
  output logic       chop,
  /* verilator lint_off SYMRSVDWORD */
  output logic       short,
  /* verilator lint_on SYMRSVDWORD */
  output logic       busy,
  output logic       detector_on,
  output logic       err_trim
);

  localparam int TIMER_WIDTH = $clog2(DECIDE_CLK);
  localparam int RUN_WIDTH   = $clog2(TRACK_RUN + 1);

  typedef enum logic [1:0] {
    IDLE,
    OFFSET,
    SEARCH,
    TRACK
  } phase_t;

  phase_t                 phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic [3:0]             step;
  logic [4:0]             ofs_code;
  logic [5:0]             straight;
  logic [5:0]             swapped;
  logic signed [6:0]      code;
  logic signed [6:0]      trial;
  logic signed [6:0]      mean;
  logic signed [6:0]      straight_code;
  logic signed [6:0]      swapped_code;
  logic [2:0]             bit_index;
  logic [5:0]             bit_mask;
  logic                   decide;
  logic                   vote_up;
  logic                   first_up;
  logic [RUN_WIDTH-1:0]   run;
  logic                   run_up;
  logic                   finish;

  // Codes are held as offset binary 0 to 63 during a search, signed -31 to +31
  // on the banks.
  function automatic logic signed [6:0] signed_code(input logic [5:0] offset_code);
    signed_code = offset_code == 6'd0 ? -7'sd31 : $signed({1'b0, offset_code}) - 7'sd32;
  endfunction

  assign decide    = timer == TIMER_WIDTH'(DECIDE_CLK - 1);
  assign bit_index = 3'd5 - 3'(step >> 1);
  assign bit_mask  = 6'd1 << bit_index;

  assign straight_code = signed_code(straight);
  assign swapped_code  = signed_code(swapped);
  assign mean          = (straight_code + swapped_code + 7'sd1) >>> 1;

  // Bank code
  always_comb begin
    trial = code;
    if (phase == SEARCH)
      trial = step[0] ? signed_code(swapped | bit_mask) : signed_code(straight | bit_mask);
  end

  assign trim = trial < 0 ? {1'b0, 5'(-trial)} : {trial > 0, 5'(trial)};

  // Comparator controls
  assign ofs         = phase == OFFSET ? ofs_code | (5'd16 >> step) : ofs_code;
  assign short       = phase == OFFSET;
  assign busy        = phase == OFFSET || phase == SEARCH || finish;
  assign detector_on = phase != IDLE;

  always_comb begin
    chop = 1'b0;
    if (phase == SEARCH || phase == TRACK)
      chop = step[0];
  end

  // A straight decision high means Q lags too far, so the code must fall. A
  // swapped decision high means the opposite.
  assign vote_up = step[0] ? dec : !dec;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase    <= IDLE;
      timer    <= '0;
      step     <= '0;
      ofs_code <= 5'd16;
      straight <= '0;
      swapped  <= '0;
      code     <= '0;
      first_up <= 1'b0;
      run      <= '0;
      run_up   <= 1'b0;
      finish   <= 1'b0;
      err_trim <= 1'b0;
    end else begin
      timer <= decide ? '0 : timer + 1'b1;

      case (phase)
        IDLE: begin
          timer <= '0;
          step  <= '0;
          if (track && !override)
            phase <= TRACK;
        end

        // Offset search, inputs shorted
        OFFSET:
          if (decide) begin
            if (dec)
              ofs_code <= ofs_code | (5'd16 >> step);
            step <= step + 1'b1;
            if (step == 4'd4) begin
              step  <= '0;
              phase <= IDLE;
            end
          end

        // Interleaved straight and swapped searches
        SEARCH:
          if (decide) begin
            if (vote_up) begin
              if (step[0])
                swapped <= swapped | bit_mask;
              else
                straight <= straight | bit_mask;
            end
            step <= step + 1'b1;
            if (step == 4'd11) begin
              step  <= '0;
              phase <= IDLE;
            end
          end

        // Tracking. A pair agrees when both swap states point the same way,
        // and the code steps after TRACK_RUN agreeing pairs in a row. Near the
        // null the two codes either side both agree towards each other, so
        // the run slows that limit cycle down rather than stepping each pair.
        TRACK:
          if (!track || override) begin
            phase <= IDLE;
            run   <= '0;
          end else if (decide) begin
            step[0] <= !step[0];
            if (!step[0]) begin
              first_up <= vote_up;
            end else if (first_up != vote_up) begin
              run <= '0;
            end else if (run != '0 && run_up != vote_up) begin
              run    <= RUN_WIDTH'(1);
              run_up <= vote_up;
            end else if (run != RUN_WIDTH'(TRACK_RUN - 1)) begin
              run    <= run + 1'b1;
              run_up <= vote_up;
            end else begin
              run <= '0;
              if (vote_up && code == 7'sd31 || !vote_up && code == -7'sd31)
                err_trim <= 1'b1;
              else
                code <= vote_up ? code + 7'sd1 : code - 7'sd1;
            end
          end

        default:
          phase <= IDLE;
      endcase

      // Mean of both searches, one clk after the last decision
      finish <= phase == SEARCH && decide && step == 4'd11;
      if (finish) begin
        code <= mean;
        // A result at 0 or 63 means every decision pointed outwards
        if (straight == 6'd0 || straight == 6'd63 || swapped == 6'd0 || swapped == 6'd63)
          err_trim <= 1'b1;
      end

      if (offset_start) begin
        phase    <= OFFSET;
        timer    <= '0;
        step     <= '0;
        ofs_code <= '0;
      end

      if (trim_start) begin
        timer    <= '0;
        step     <= '0;
        err_trim <= 1'b0;
        if (override) begin
          code  <= override_trim[5] ? $signed({2'b00, override_trim[4:0]})
                                    : -$signed({2'b00, override_trim[4:0]});
          phase <= IDLE;
        end else begin
          straight <= '0;
          swapped  <= '0;
          phase    <= SEARCH;
        end
      end
    end

endmodule
