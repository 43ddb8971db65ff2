// Testbench sample clock

`timescale 1ns / 1ps

module slif_clock #(
    parameter real PERIOD_NS = 5.0,
    parameter real START_NS = 0.0
) (
    output logic clk
);

  // low from START_NS, rising half a period later in every period
  initial begin
    #(START_NS);
    forever begin
      clk = 1'b0;
      #(PERIOD_NS / 2.0);
      clk = 1'b1;
      #(PERIOD_NS / 2.0);
    end
  end

endmodule
