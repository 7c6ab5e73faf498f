// Register block, written on the rising edge of clk
`timescale 1ns / 1ps

module dq_regs (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [2:0]      reg_addr,
  input  logic [7:0]      reg_wdata,
  input  logic            reg_we,
  input  logic            start_taken,
  input  logic            lol_event,
  input  logic            locked,
  input  logic            err_band,
  input  logic            err_trim,
  input  logic [3:0]      state,
  input  logic [3:0]      band,
  input  logic            paged_err_trim,
  input  logic [5:0]      paged_trim,
  input  logic [4:0]      paged_xofs,
  input  logic [9:0]      count,
  output logic [1:0]      mode,
  output logic            start,
  output logic            auto_relock,
  output logic            trim_track,
  output logic            rate_request,
  output logic            page,
  output logic            band_override,
  output logic [3:0]      override_band,
  output logic [1:0]      trim_override,
  output logic [1:0][5:0] override_trim,
  output logic [1:0]      xofs_override,
  output logic [1:0][4:0] override_xofs,
  output logic [7:0]      reg_rdata
);

  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] STATUS   = 3'd1;
  localparam logic [2:0] BAND     = 3'd2;
  localparam logic [2:0] TRIM     = 3'd3;
  localparam logic [2:0] COUNT_LO = 3'd4;
  localparam logic [2:0] COUNT_HI = 3'd5;
  localparam logic [2:0] LOLCOUNT = 3'd6;
  localparam logic [2:0] XOFS     = 3'd7;

  logic       lol;
  logic [7:0] lol_count;

  // Writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode          <= 2'd0;
      start         <= 1'b1;
      auto_relock   <= 1'b1;
      trim_track    <= 1'b1;
      rate_request  <= 1'b0;
      page          <= 1'b0;
      band_override <= 1'b0;
      override_band <= 4'd8;
      trim_override <= '0;
      override_trim <= '0;
      xofs_override <= '0;
      override_xofs <= {5'd16, 5'd16};
      lol           <= 1'b0;
      lol_count     <= 8'd0;
    end else begin
      if (start_taken)
        start <= 1'b0;
      if (lol_event) begin
        lol <= 1'b1;
        if (lol_count != 8'hff)
          lol_count <= lol_count + 1'b1;
      end

      if (reg_we)
        case (reg_addr)
          CTRL: begin
            mode         <= reg_wdata[1:0];
            start        <= start | reg_wdata[2];
            auto_relock  <= reg_wdata[3];
            trim_track   <= reg_wdata[4];
            rate_request <= reg_wdata[5];
            page         <= reg_wdata[6];
          end
          STATUS:
            if (reg_wdata[1] && !lol_event)
              lol <= 1'b0;
          BAND: begin
            override_band <= reg_wdata[3:0];
            band_override <= reg_wdata[7];
          end
          TRIM: begin
            override_trim[page] <= reg_wdata[5:0];
            trim_override[page] <= reg_wdata[7];
          end
          LOLCOUNT:
            if (!lol_event)
              lol_count <= 8'd0;
          XOFS: begin
            override_xofs[page] <= reg_wdata[4:0];
            xofs_override[page] <= reg_wdata[7];
          end
          default: ;
        endcase
    end

  // Reads
  always_comb
    case (reg_addr)
      CTRL:     reg_rdata = {1'b0, page, rate_request, trim_track, auto_relock, start, mode};
      STATUS:   reg_rdata = {state, err_trim, err_band, lol, locked};
      BAND:     reg_rdata = {band_override, 3'd0, band};
      TRIM:     reg_rdata = {trim_override[page], paged_err_trim, paged_trim};
      COUNT_LO: reg_rdata = count[7:0];
      COUNT_HI: reg_rdata = {6'd0, count[9:8]};
      LOLCOUNT: reg_rdata = lol_count;
      XOFS:     reg_rdata = {xofs_override[page], 2'd0, paged_xofs};
    endcase

endmodule
