// dq_ctrl with one input vector and one output vector, for d_cosim
`timescale 1ns / 1ps

module dq_ctrl_cosim (
  input  logic [17:0] inputs,
  output logic [30:0] outputs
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
    .reg_rdata(outputs[30:23])
  );

endmodule
