// SLIF8 encoder wrapper for d_cosim

`timescale 1ns / 100ps

// d_cosim connects the first node of each bracket to the MSB of the vector,
// so the deck lists rst_n, clk, coarse[7] ... coarse[0], fine[31] ... fine[0] and
// ovr, d[7] ... d[0] in that order.
module encoder8_cosim (
    input  logic [41:0] inputs,
    output logic [8:0]  outputs
);

  encoder8 core (
      .clk   (inputs[40]),
      .rst_n (inputs[41]),
      .fine  (inputs[31:0]),
      .coarse(inputs[39:32]),
      .d     (outputs[7:0]),
      .ovr   (outputs[8])
  );

endmodule
