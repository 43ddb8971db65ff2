// SLIF converter, real-number model

`timescale 1ns / 1ps

module slif_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    output logic [5:0] d,
    output logic       ovr,
    output logic       dclk,
    output real        margin[0:20]
);
  logic [20:0] decision;

  // front end, comparators and encoder clock
  slif_front front (.clk(clk), .vin(vin), .decision(decision), .dclk(dclk), .margin(margin));

  // encoder RTL
  encoder encoder (
      .clk(dclk), .rst_n(rst_n), .fine(decision[15:0]), .c24(decision[16]), .c40(decision[17]),
      .w(decision[18]), .clo(decision[19]), .chi(decision[20]), .d(d), .ovr(ovr)
  );

endmodule
