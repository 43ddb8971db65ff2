// Encoder wrapper for d_cosim

`timescale 1ns / 100ps

// d_cosim connects the first node of each bracket to the MSB of the vector,
// so the deck lists rst_n, clk, chi, clo, w, c40, c24, fine[15] ... fine[0] and
// ovr, d[5] ... d[0] in that order.
module encoder_cosim (
    input  logic [22:0] inputs,
    output logic [6:0]  outputs
);

  encoder core (
      .clk  (inputs[21]),
      .rst_n(inputs[22]),
      .fine (inputs[15:0]),
      .c24  (inputs[16]),
      .c40  (inputs[17]),
      .w    (inputs[18]),
      .clo  (inputs[19]),
      .chi  (inputs[20]),
      .d    (outputs[5:0]),
      .ovr  (outputs[6])
  );

endmodule
