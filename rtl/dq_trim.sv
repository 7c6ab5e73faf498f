// Detector offset trims, quadrature trim search and tracker.
//
// The comparator's offset (ofs) is searched with its inputs shorted while the
// band search runs. The quadrature search then runs four successive-
// approximation searches of the signed trim code, one in each state of the
// comparator swap (chop) and the input swap (swap), one decision at a time,
// and applies the rounded mean of the four, which cancels the detector's static
// offsets. The XOR-side offset (xofs) is then searched at that code with the
// input swap toggled, and the tracker steps the code on the summed vote of the
// four states over TRACK_RUN groups of decisions. A search that ends at an end
// of the bank is run once more after an xofs search at its mean, because an
// XOR-side offset larger than the XOR's travel across the bank puts two states'
// thresholds out of reach. Each rate keeps its own code, XOR-side offset and
// err_trim. A rate change swaps the running set with the held one and searches
// again, because a held code may have drifted.
`timescale 1ns / 1ps

module dq_trim #(
  parameter int DECIDE_CLK = 12,
  parameter int TRACK_RUN  = 4
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            offset_start,
  input  logic            trim_start,
  input  logic            switch_rate,
  input  logic            track,
  input  logic            page,
  input  logic [1:0]      override,
  input  logic [1:0][5:0] override_trim,
  input  logic [1:0]      xofs_override,
  input  logic [1:0][4:0] override_xofs,
  input  logic            dec,
  output logic [5:0]      trim,
  output logic [5:0]      qtrim,
  output logic            rate,
  output logic [4:0]      ofs,
  output logic [4:0]      xofs,
  output logic            chop,
  output logic            swap,
  /* verilator lint_off SYMRSVDWORD */
  output logic            short,
  /* verilator lint_on SYMRSVDWORD */
  output logic            busy,
  output logic            detector_on,
  output logic            err_trim,
  output logic            paged_err_trim,
  output logic [5:0]      paged_trim,
  output logic [4:0]      paged_xofs
);

  localparam int TIMER_WIDTH = $clog2(DECIDE_CLK);
  localparam int RUN_WIDTH   = $clog2(TRACK_RUN + 1);
  localparam int VOTE_WIDTH  = $clog2(4 * TRACK_RUN + 1) + 1;
  localparam int LAST_STEP   = 4 * 6 - 1;

  localparam logic signed [VOTE_WIDTH-1:0] ONE_VOTE = 1;

  typedef enum logic [2:0] {
    IDLE,
    OFFSET,
    SEARCH,
    XOR_RETRY,
    XOR_OFFSET,
    TRACK
  } phase_t;

  phase_t                        phase;
  logic [TIMER_WIDTH-1:0]        timer;
  logic [4:0]                    step;
  logic [1:0]                    state;
  logic [4:0]                    ofs_code;
  logic [4:0]                    xofs_code;
  logic [4:0]                    dac_bit;
  logic [3:0][5:0]               result;
  logic [3:0][5:0]               taken;
  logic [3:0][5:0]               updated;
  logic [5:0]                    trial;
  logic [2:0]                    bit_index;
  logic signed [6:0]             mean;
  logic                          saturated;
  logic signed [6:0]             code;
  logic signed [6:0]             applied;
  logic                          decide;
  logic                          xor_search;
  logic                          retried;
  logic                          vote_up;
  logic [RUN_WIDTH-1:0]          run;
  logic signed [VOTE_WIDTH-1:0]  votes;
  logic signed [VOTE_WIDTH-1:0]  tally_up;
  logic signed [VOTE_WIDTH-1:0]  tally_down;
  logic signed [VOTE_WIDTH-1:0]  tally;
  logic                          step_up;
  logic                          step_down;
  logic signed [6:0]             held_code;
  logic [4:0]                    held_xofs;
  logic                          held_err;
  logic [5:0]                    running_trim;
  logic [5:0]                    held_trim;
  logic                          search_rate;
  logic                          running_override;
  logic [5:0]                    search_override;
  logic                          start_override;
  logic                          start_xofs_override;
  logic signed [6:0]             start_code;
  logic [4:0]                    start_xofs;

  assign decide    = timer == TIMER_WIDTH'(DECIDE_CLK - 1);
  assign state     = step[1:0];
  assign bit_index = 3'd5 - 3'(step[4:2]);
  assign dac_bit   = 5'd16 >> step;

  // Search codes are offset binary, 0 to 63. A trial always has a bit set, so
  // the bank sees trial - 32, from -31 to +31.
  assign trial = result[state] | (6'd1 << bit_index);

  // Bank code
  always_comb begin
    applied = code;
    if (phase == SEARCH)
      applied = $signed({1'b0, trial}) - 7'sd32;
  end

  // Sign and magnitude for the banks
  function automatic logic [5:0] bank_code(logic signed [6:0] value);
    return value < 0 ? {1'b0, 5'(-value)} : {value > 0, 5'(value)};
  endfunction

  assign running_trim = bank_code(applied);
  assign held_trim    = bank_code(held_code);

  // Each bank sees its own rate's code
  assign trim  = rate ? held_trim : running_trim;
  assign qtrim = rate ? running_trim : held_trim;

  assign paged_trim     = page ? qtrim : trim;
  assign paged_xofs     = page == rate ? xofs : held_xofs;
  assign paged_err_trim = page == rate ? err_trim : held_err;

  // A search starting with a rate change takes the new rate's held codes or
  // its overrides. Both are chosen ahead of the start, so that the path from
  // dec into code keeps a single mux at the end.
  assign search_rate         = rate ^ switch_rate;
  assign running_override    = override[rate];
  assign search_override     = override_trim[search_rate];
  assign start_override      = override[search_rate];
  assign start_xofs_override = xofs_override[search_rate];
  assign start_code          = !start_override ? held_code
                             : search_override[5] ? $signed({2'b00, search_override[4:0]})
                                                  : -$signed({2'b00, search_override[4:0]});
  assign start_xofs          = start_xofs_override ? override_xofs[search_rate] : held_xofs;

  // Detector controls
  assign ofs         = phase == OFFSET ? ofs_code | dac_bit : ofs_code;
  assign xor_search  = phase == XOR_RETRY || phase == XOR_OFFSET;
  assign xofs        = xor_search ? xofs_code | dac_bit : xofs_code;
  assign short       = phase == OFFSET;
  assign chop        = (phase == SEARCH || phase == TRACK) && state[0];
  assign swap        = phase == SEARCH || phase == TRACK ? state[1] : xor_search && step[0];
  assign busy        = phase == OFFSET || phase == SEARCH || xor_search;
  assign detector_on = phase != IDLE;

  // With both swaps low a high decision means Q lags too far, so the code
  // must fall. Either swap alone inverts that.
  assign vote_up = chop ^ swap ? dec : !dec;

  // dec settles only after clk falls, so every sum and test that it enters is
  // made for both votes and dec just picks between the two results.

  // Results with this decision taken in, for the end of the search
  always_comb begin
    taken = result;
    taken[state] = trial;
  end

  assign updated = vote_up ? taken : result;

  // Each threshold lies between a search's result and the next code up, so
  // the mean of the four is rounded from half a step above their mean. All
  // four at 63 would give +32.
  function automatic logic signed [6:0] mean_of(logic [3:0][5:0] codes);
    logic [5:0] quarter;
    quarter = 6'((8'(codes[0]) + 8'(codes[1]) + 8'(codes[2]) + 8'(codes[3])) >> 2);
    return quarter == 6'd63 ? 7'sd31 : $signed({1'b0, quarter}) - 7'sd31;
  endfunction

  // A result at 0 or 63 took every decision outwards, the last one included
  function automatic logic saturated_of(logic [3:0][5:0] codes);
    logic any;
    any = 1'b0;
    for (int k = 0; k < 4; k++)
      if (codes[k] == 6'd0 || codes[k] == 6'd63)
        any = 1'b1;
    return any;
  endfunction

  assign mean      = vote_up ? mean_of(taken) : mean_of(result);
  assign saturated = vote_up ? saturated_of(taken) : saturated_of(result);

  // Tracker tally
  assign tally_up   = votes + ONE_VOTE;
  assign tally_down = votes - ONE_VOTE;
  assign tally      = vote_up ? tally_up : tally_down;
  assign step_up    = vote_up ? tally_up > 0 : tally_down > 0;
  assign step_down  = vote_up ? tally_up < 0 : tally_down < 0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= IDLE;
      timer     <= '0;
      step      <= '0;
      ofs_code  <= 5'd16;
      xofs_code <= 5'd16;
      result    <= '0;
      code      <= '0;
      run       <= '0;
      votes     <= '0;
      err_trim  <= 1'b0;
      retried   <= 1'b0;
      rate      <= 1'b0;
      held_code <= '0;
      held_xofs <= 5'd16;
      held_err  <= 1'b0;
    end else begin
      timer <= decide ? '0 : timer + 1'b1;

      case (phase)
        IDLE: begin
          timer <= '0;
          step  <= '0;
          run   <= '0;
          votes <= '0;
          if (track && !running_override)
            phase <= TRACK;
        end

        // Comparator offset, inputs shorted
        OFFSET:
          if (decide) begin
            if (dec)
              ofs_code <= ofs_code | dac_bit;
            step <= step + 1'b1;
            if (step == 5'd4) begin
              step  <= '0;
              phase <= IDLE;
            end
          end

        // Four searches, one decision each in turn
        SEARCH:
          if (decide) begin
            result <= updated;
            step   <= step + 1'b1;
            if (step == 5'(LAST_STEP)) begin
              step <= '0;
              code <= mean;
              if (xofs_override[rate]) begin
                if (saturated)
                  err_trim <= 1'b1;
                phase <= IDLE;
              end else begin
                xofs_code <= '0;
                if (saturated && !retried) begin
                  retried <= 1'b1;
                  phase   <= XOR_RETRY;
                end else begin
                  if (saturated)
                    err_trim <= 1'b1;
                  phase <= XOR_OFFSET;
                end
              end
            end
          end

        // XOR-side offset at the chosen code, ahead of the second search
        // after a saturated one
        XOR_RETRY, XOR_OFFSET:
          if (decide) begin
            if (dec)
              xofs_code <= xofs_code | dac_bit;
            step <= step + 1'b1;
            if (step == 5'd4) begin
              step <= '0;
              if (phase == XOR_RETRY) begin
                result <= '0;
                phase  <= SEARCH;
              end else begin
                phase <= IDLE;
              end
            end
          end

        // Tracking, one vote a decision summed over TRACK_RUN groups of the
        // four states. A tie holds the code.
        TRACK:
          if (!track || running_override) begin
            phase <= IDLE;
          end else if (decide) begin
            step  <= {3'd0, state + 2'd1};
            votes <= tally;
            if (state == 2'd3) begin
              run <= run + 1'b1;
              if (run == RUN_WIDTH'(TRACK_RUN - 1)) begin
                run   <= '0;
                votes <= '0;
                if (step_up) begin
                  if (code == 7'sd31)
                    err_trim <= 1'b1;
                  else
                    code <= code + 7'sd1;
                end else if (step_down) begin
                  if (code == -7'sd31)
                    err_trim <= 1'b1;
                  else
                    code <= code - 7'sd1;
                end
              end
            end
          end

        default:
          phase <= IDLE;
      endcase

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
        retried  <= 1'b0;
        if (switch_rate || start_override)
          code <= start_code;
        if (switch_rate || start_xofs_override)
          xofs_code <= start_xofs;
        if (switch_rate) begin
          rate      <= !rate;
          held_code <= code;
          held_xofs <= xofs_code;
          held_err  <= err_trim;
        end
        if (start_override) begin
          phase <= IDLE;
        end else begin
          result <= '0;
          phase  <= SEARCH;
        end
      end
    end

endmodule
