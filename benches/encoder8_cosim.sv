// SLIF8 encoder wrapper for d_cosim

`timescale 1ns / 100ps

// d_cosim connects the nodes of each bracket to the ports in order, the first node of a port
// to its MSB, so the deck lists rst_n, clk, coarse[7] ... coarse[0], fine[31] ... fine[0] and
// ovr, d[7] ... d[0] in that order. With Icarus a port carries at most 32 bits, so the inputs
// take two ports.
module encoder8_cosim (
    input  logic [9:0]  control,
    input  logic [31:0] fine,
    output logic [8:0]  outputs
);

  encoder8 core (
      .clk   (control[8]),
      .rst_n (control[9]),
      .fine  (fine),
      .coarse(control[7:0]),
      .d     (outputs[7:0]),
      .ovr   (outputs[8])
  );

endmodule
