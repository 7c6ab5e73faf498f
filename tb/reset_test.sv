// Reset test of dq_ctrl, counting outputs left unknown
`timescale 1ns / 1ps

module reset_test;

  localparam real CLK_PERIOD = 8.163;
  localparam real FB_PERIOD = 4.082;

  logic       clk = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n = 1'b1;
  logic       dec = 1'b0;
  logic       low = 1'b0;
  logic       high = 1'b0;
  logic [2:0] reg_addr = 3'd1;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  logic [3:0] band;
  logic [5:0] trim;
  logic [5:0] qtrim;
  logic       hold;
  logic       chop;
  logic       swap;
  logic       short;
  logic [4:0] ofs;
  logic [4:0] xofs;
  logic       narrow;
  logic       rate;
  logic       qed_en;
  logic       pd;
  logic       lock;
  logic       err;
  logic [7:0] reg_rdata;

  dq_ctrl dut (.*);

  always #(CLK_PERIOD / 2) clk = !clk;
  always #(FB_PERIOD / 2) fb = !fb;

  // One bit a port, set when any bit of it was ever X or Z
  logic [15:0] unknown = '0;
  integer      count;
  integer      i;
  integer      cycle;

  task automatic sample();
    if ($isunknown(band) && !unknown[0]) begin
      unknown[0] = 1'b1;
      $display("unknown: band at %0t", $time);
    end
    if ($isunknown(trim) && !unknown[1]) begin
      unknown[1] = 1'b1;
      $display("unknown: trim at %0t", $time);
    end
    if ($isunknown(hold) && !unknown[2]) begin
      unknown[2] = 1'b1;
      $display("unknown: hold at %0t", $time);
    end
    if ($isunknown(chop) && !unknown[3]) begin
      unknown[3] = 1'b1;
      $display("unknown: chop at %0t", $time);
    end
    if ($isunknown(short) && !unknown[4]) begin
      unknown[4] = 1'b1;
      $display("unknown: short at %0t", $time);
    end
    if ($isunknown(ofs) && !unknown[5]) begin
      unknown[5] = 1'b1;
      $display("unknown: ofs at %0t", $time);
    end
    if ($isunknown(narrow) && !unknown[6]) begin
      unknown[6] = 1'b1;
      $display("unknown: narrow at %0t", $time);
    end
    if ($isunknown(qed_en) && !unknown[7]) begin
      unknown[7] = 1'b1;
      $display("unknown: qed_en at %0t", $time);
    end
    if ($isunknown(pd) && !unknown[8]) begin
      unknown[8] = 1'b1;
      $display("unknown: pd at %0t", $time);
    end
    if ($isunknown(lock) && !unknown[9]) begin
      unknown[9] = 1'b1;
      $display("unknown: lock at %0t", $time);
    end
    if ($isunknown(err) && !unknown[10]) begin
      unknown[10] = 1'b1;
      $display("unknown: err at %0t", $time);
    end
    if ($isunknown(reg_rdata) && !unknown[11]) begin
      unknown[11] = 1'b1;
      $display("unknown: reg_rdata at %0t", $time);
    end
    if ($isunknown(swap) && !unknown[12]) begin
      unknown[12] = 1'b1;
      $display("unknown: swap at %0t", $time);
    end
    if ($isunknown(xofs) && !unknown[13]) begin
      unknown[13] = 1'b1;
      $display("unknown: xofs at %0t", $time);
    end
    if ($isunknown(qtrim) && !unknown[14]) begin
      unknown[14] = 1'b1;
      $display("unknown: qtrim at %0t", $time);
    end
    if ($isunknown(rate) && !unknown[15]) begin
      unknown[15] = 1'b1;
      $display("unknown: rate at %0t", $time);
    end
  endtask

  initial begin
    #20 rst_n = 1'b0;
    #200;

    // Held in reset, every output must already be known
    sample();
    @(negedge clk) rst_n = 1'b1;

    // Two microseconds after release, every register address read
    for (cycle = 0; cycle < 250; cycle++) begin
      @(negedge clk);
      reg_addr = 3'(cycle);
      #1 sample();
    end

    // Quarter rate requested and paged, every address read again
    @(negedge clk);
    reg_addr = 3'd0;
    reg_wdata = 8'h78;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    for (cycle = 0; cycle < 16; cycle++) begin
      @(negedge clk);
      reg_addr = 3'(cycle);
      #1 sample();
    end

    count = 0;
    for (i = 0; i < 16; i++)
      if (unknown[i])
        count++;
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
