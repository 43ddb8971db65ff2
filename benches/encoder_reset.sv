// Encoder reset test

`timescale 1ns / 100ps

module encoder_reset;

  localparam real PERIOD_NS = 5.0;
  localparam real RELEASE_NS = 83.7;
  localparam int  WORDS = 40;

  logic        clk;
  logic        rst_n;
  logic [15:0] fine = 'x;
  logic        c24 = 1'bx, c40 = 1'bx, w = 1'bx, clo = 1'bx, chi = 1'bx;
  logic [5:0]  d;
  logic        ovr;
  logic [20:0] pattern = 21'h15a3c7;
  integer      unknown = 0, unknown_in_reset = 0, reads = 0;

  encoder dut (
      .clk(clk), .rst_n(rst_n), .fine(fine), .c24(c24), .c40(c40), .w(w), .clo(clo), .chi(chi),
      .d(d), .ovr(ovr)
  );

  // assert reset from time zero, release between clock edges
  initial begin
    rst_n = 1'b0;
    #(RELEASE_NS);
    rst_n = 1'b1;
  end

  // clock unknown for 2 ns, then 200 MHz
  slif_clock #(.PERIOD_NS(PERIOD_NS), .START_NS(2.0)) sample_clock (.clk(clk));

  // inputs unknown for 40 ns, then toggling off the clock's grid
  initial begin
    #40.0;
    forever begin
      pattern = {pattern[19:0], pattern[20] ^ pattern[18]};
      {fine, c24, c40, w, clo, chi} = pattern;
      #1.7;
    end
  end

  // count unknown outputs 2.5 ns after every rising edge
  always @(posedge clk) begin
    #(PERIOD_NS / 2.0);
    if ($realtime < RELEASE_NS) begin
      if ((^{d, ovr}) === 1'bx) unknown_in_reset++;
    end else begin
      reads++;
      for (int bit_index = 0; bit_index < 6; bit_index++)
        if (d[bit_index] !== 1'b0 && d[bit_index] !== 1'b1) unknown++;
      if (ovr !== 1'b0 && ovr !== 1'b1) unknown++;
      if (unknown > 0 && reads <= 3) $display("encoder_reset: D=%b OVR=%b at %.1f ns", d, ovr, $realtime);
      if (reads == WORDS) begin
        $display("encoder_reset: %0d words read from the first edge after release, %0d unknown in reset",
                 reads, unknown_in_reset);
        $display("words_read = %0d", reads);
        $display("unknown_outputs = %0d", unknown);
        $finish;
      end
    end
  end

endmodule
