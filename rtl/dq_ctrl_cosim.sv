// dq_ctrl with its ports gathered into vectors, for d_cosim
//
// Icarus's d_cosim shim carries at most 32 bits a port, so the output word is
// split in two. Together outputs_high and outputs form one 44-bit word, and
// because Verilator lists a port of up to 16 bits ahead of a 32-bit one and
// Icarus keeps the order below, both simulators see outputs_high first. A
// d_cosim instance therefore lists its output nodes from bit 43 down to bit 0.
`timescale 1ns / 1ps

module dq_ctrl_cosim (
  // {reg_wdata, reg_addr, reg_we, high, low, dec, fb, rst_n, clk}
  input  logic [17:0]  inputs,
  // {rate, qtrim, xofs}
  output logic [43:32] outputs_high,
  // {swap, reg_rdata, err, lock, pd, qed_en, narrow, ofs, short, chop, hold, trim, band}
  output logic [31:0]  outputs
);

  dq_ctrl controller (
    .clk      (inputs[0]),
    .rst_n    (inputs[1]),
    .fb       (inputs[2]),
    .dec      (inputs[3]),
    .low      (inputs[4]),
    .high     (inputs[5]),
    .reg_we   (inputs[6]),
    .reg_addr (inputs[9:7]),
    .reg_wdata(inputs[17:10]),
    .band     (outputs[3:0]),
    .trim     (outputs[9:4]),
    .hold     (outputs[10]),
    .chop     (outputs[11]),
    .short    (outputs[12]),
    .ofs      (outputs[17:13]),
    .narrow   (outputs[18]),
    .qed_en   (outputs[19]),
    .pd       (outputs[20]),
    .lock     (outputs[21]),
    .err      (outputs[22]),
    .reg_rdata(outputs[30:23]),
    .swap     (outputs[31]),
    .xofs     (outputs_high[36:32]),
    .qtrim    (outputs_high[42:37]),
    .rate     (outputs_high[43])
  );

endmodule
