// SLIF output encoder

`timescale 1ns / 100ps

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] fine,
    input  logic        c24,
    input  logic        c40,
    input  logic        w,
    input  logic        clo,
    input  logic        chi,
    output logic [5:0]  d,
    output logic        ovr
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [15:0] fine_q;
  logic        c24_q, c40_q, w_q, clo_q, chi_q;
  logic [17:0] ring;
  logic [15:0] corrected;
  logic [15:0] thermometer;
  logic        c24_p, c40_p, w_p, clo_p, chi_p;
  logic [3:0]  low_ones, high_ones;
  logic        low_vote, high_vote;
  logic [1:0]  quarter;
  logic        f4;
  logic [4:0]  fine_code;
  logic        msb;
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
      fine_q <= '0;
      c24_q  <= 1'b0;
      c40_q  <= 1'b0;
      w_q    <= 1'b0;
      clo_q  <= 1'b1;
      chi_q  <= 1'b0;
    end else begin
      fine_q <= fine;
      c24_q  <= c24;
      c40_q  <= c40;
      w_q    <= w;
      clo_q  <= clo;
      chi_q  <= chi;
    end

  // correct bubbles around the ring
  // The ring continues past comparator 15 into the complement of comparator 0,
  // and before comparator 0 it holds the complement of comparator 15.
  assign ring = {~fine_q[0], fine_q, ~fine_q[15]};
  assign corrected = (ring[15:0] & ring[16:1])
                   | (ring[16:1] & ring[17:2])
                   | (ring[15:0] & ring[17:2]);

  // register the corrected ring
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      thermometer <= '0;
      c24_p       <= 1'b0;
      c40_p       <= 1'b0;
      w_p         <= 1'b0;
      clo_p       <= 1'b1;
      chi_p       <= 1'b0;
    end else begin
      thermometer <= corrected;
      c24_p       <= c24_q;
      c40_p       <= c40_q;
      w_p         <= w_q;
      clo_p       <= clo_q;
      chi_p       <= chi_q;
    end

  // count the ones of each byte
  always_comb begin
    low_ones  = '0;
    high_ones = '0;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      low_ones  = low_ones + 4'(thermometer[bit_index]);
      high_ones = high_ones + 4'(thermometer[bit_index + 8]);
    end
  end

  // find the quarter of the ring that holds the edge
  // Each vote is a majority of five corrected bits around bit 3 or bit 11. A pair of wrong
  // comparators can then turn it only with the edge within two places of that bit, where either
  // quarter gives a window that holds the edge.
  assign low_vote  = 3'(thermometer[1]) + 3'(thermometer[2]) + 3'(thermometer[3])
                   + 3'(thermometer[4]) + 3'(thermometer[5]) >= 3'd3;
  assign high_vote = 3'(thermometer[9]) + 3'(thermometer[10]) + 3'(thermometer[11])
                   + 3'(thermometer[12]) + 3'(thermometer[13]) >= 3'd3;
  assign quarter   = {!low_vote, low_vote ~^ high_vote};

  // form the fine code
  // In the ring of the corrected bits and their complements the code is the place of the falling
  // edge. The votes put it four to twelve places into the window of 16 places from 8 x quarter, so
  // the code is that start plus the window's ones, each byte counted as ones or as zeros. A count of
  // the corrected bits alone would let a pair of wrong comparators near bit 0 or 15 mirror the code
  // about 16 or 32.
  assign fine_code = {quarter, 3'b000}
                   + (high_vote ? 5'd8 - 5'(low_ones) : 5'(low_ones))
                   + (low_vote ? 5'(high_ones) : 5'd8 - 5'(high_ones));

  // take f4 from the fine code
  // The coarse bit and the clamps then follow the half that the code reads, also when a bubble
  // has moved it across 16 or 32.
  assign f4 = fine_code[4];

  // select the coarse bit and clamp outside the window
  // Beyond about 440 mV every folder limits and f4 is left to the fine comparators' offsets,
  // so the comparators at -400 and +400 mV clamp D as well and set OVR alone.
  assign msb        = f4 ? c40_p : c24_p;
  assign clamp_high = chi_p || (!w_p && msb && !f4);
  assign clamp_low  = !clo_p || (!w_p && !msb && f4);

  // register the outputs
  // D and OVR change on the second rising edge after the sampling edge: the
  // falling edge between them captures, the first rising edge registers the
  // corrected ring, and the second registers the output.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      d   <= '0;
      ovr <= 1'b0;
    end else begin
      d   <= clamp_low ? 6'd0 : clamp_high ? 6'd63 : {msb, fine_code};
      ovr <= chi_p || !clo_p;
    end

endmodule
