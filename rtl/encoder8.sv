// SLIF8 output encoder

`timescale 1ns / 100ps

module encoder8 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] fine,
    input  logic [7:0]  coarse,
    output logic [7:0]  d,
    output logic        ovr
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [31:0] fine_q;
  logic [7:0]  coarse_q;
  logic [33:0] ring;
  logic [31:0] corrected;
  logic [31:0] thermometer;
  logic [7:0]  coarse_p;
  logic [4:0]  low_ones, high_ones;
  logic        low_vote, high_vote;
  logic [1:0]  quarter;
  logic [5:0]  fine_code;
  logic        f5;
  logic [2:0]  upper_count, lower_count;
  logic [1:0]  cycle;
  logic        clamp_high, clamp_low;

  // synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // capture comparators on the falling edge
  // The comparators sample on the rising edge and settle about 1 ns later,
  // so the falling edge is the first safe point to take them.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      fine_q   <= '0;
      coarse_q <= '0;
    end else begin
      fine_q   <= fine;
      coarse_q <= coarse;
    end

  // correct bubbles around the ring
  // The ring continues past comparator 31 into the complement of comparator 0,
  // and before comparator 0 it holds the complement of comparator 31.
  assign ring = {~fine_q[0], fine_q, ~fine_q[31]};
  assign corrected = (ring[31:0] & ring[32:1])
                   | (ring[32:1] & ring[33:2])
                   | (ring[31:0] & ring[33:2]);

  // register the corrected ring
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      thermometer <= '0;
      coarse_p    <= '0;
    end else begin
      thermometer <= corrected;
      coarse_p    <= coarse_q;
    end

  // count the ones of each half
  always_comb begin
    low_ones  = '0;
    high_ones = '0;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      low_ones  = low_ones + 5'(thermometer[bit_index]);
      high_ones = high_ones + 5'(thermometer[bit_index + 16]);
    end
  end

  // find the quarter of the ring that holds the edge
  // Each vote is a majority of five corrected bits around bit 7 or bit 23. A pair of wrong
  // comparators can then turn it only with the edge within two places of that bit, where either
  // quarter gives a window that holds the edge.
  assign low_vote  = 3'(thermometer[5]) + 3'(thermometer[6]) + 3'(thermometer[7])
                   + 3'(thermometer[8]) + 3'(thermometer[9]) >= 3'd3;
  assign high_vote = 3'(thermometer[21]) + 3'(thermometer[22]) + 3'(thermometer[23])
                   + 3'(thermometer[24]) + 3'(thermometer[25]) >= 3'd3;
  assign quarter   = {!low_vote, low_vote ~^ high_vote};

  // form the fine code
  // In the ring of the corrected bits and their complements the code is the place of the falling
  // edge. The votes put it 8 to 24 places into the window of 32 places from 16 x quarter, so the
  // code is that start plus the window's ones, each half counted as ones or as zeros.
  assign fine_code = {quarter, 4'b0000}
                   + (high_vote ? 6'd16 - 6'(low_ones) : 6'(low_ones))
                   + (low_vote ? 6'(high_ones) : 6'd16 - 6'(high_ones));

  assign f5 = fine_code[5];

  // count the coarse cycle
  // Thresholds 1, 3, 5 and 7 lie a quarter cycle above each boundary and serve the lower half
  // of the fine code, thresholds 0, 2, 4 and 6 a quarter cycle below and serve the upper half.
  assign upper_count = 3'(coarse_p[1]) + 3'(coarse_p[3]) + 3'(coarse_p[5]) + 3'(coarse_p[7]);
  assign lower_count = 3'(coarse_p[0]) + 3'(coarse_p[2]) + 3'(coarse_p[4]) + 3'(coarse_p[6]);
  assign cycle       = f5 ? 2'(lower_count - 3'd1) : 2'(upper_count);

  // clamp outside full scale
  // The cycle runs from -1 to 4, and only its two ends lie outside full scale.
  assign clamp_low  = f5 && lower_count == 3'd0;
  assign clamp_high = !f5 && upper_count == 3'd4;

  // register the outputs
  // D and OVR change on the second rising edge after the sampling edge: the
  // falling edge between them captures, the first rising edge registers the
  // corrected ring, and the second registers the output.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      d   <= '0;
      ovr <= 1'b0;
    end else begin
      d   <= clamp_low ? 8'd0 : clamp_high ? 8'd255 : {cycle, fine_code};
      ovr <= clamp_low || clamp_high;
    end

endmodule
