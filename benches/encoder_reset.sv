// Encoder reset test, of encoder8 when SLIF8 is defined

`timescale 1ns / 100ps

module encoder_reset;

  localparam real PERIOD_NS = 5.0;
  localparam real CLOCK_START_NS = 1.0;
  localparam real RELEASE_NS = 22.7;
  localparam real PULSE_NS = 246.7;
  localparam real PULSE_WIDTH_NS = 0.8;
  localparam real CLEAR_READ_NS = 0.5;
  localparam real INPUT_LEAD_NS = 0.2;
  localparam int  FIRST_SAMPLED = 2;
  localparam int  FIRST_SHOWN = FIRST_SAMPLED + 2;
  localparam int  WORDS = 40;

`ifdef SLIF8
  localparam string NAME = "encoder8_reset";
  localparam int    INPUTS = 40, BITS = 8;
  localparam logic [INPUTS-1:0] SEED = 40'h15a3c7e2d9;
`else
  localparam string NAME = "encoder_reset";
  localparam int    INPUTS = 21, BITS = 6;
  localparam logic [INPUTS-1:0] SEED = 21'h15a3c7;
`endif

  logic        clk;
  logic        rst_n;
  logic [INPUTS-1:0] inputs = 'x;
  logic [BITS-1:0]   d;
  logic        ovr;
  logic [INPUTS-1:0] pattern = SEED;
  real         sampled_at;
  bit          pulsed = 1'b0;
  integer      edges_since_release = 0, valid_since_release = 0;
  integer      reads = 0, cleared_reads = 0, valid_reads = 0;
  integer      not_cleared = 0, unknown = 0, shown = 0;

`ifdef SLIF8
  encoder8 dut (.clk(clk), .rst_n(rst_n), .fine(inputs[39:8]), .coarse(inputs[7:0]), .d(d), .ovr(ovr));
`else
  encoder dut (
      .clk(clk), .rst_n(rst_n), .fine(inputs[20:5]), .c24(inputs[4]), .c40(inputs[3]), .w(inputs[2]),
      .clo(inputs[1]), .chi(inputs[0]), .d(d), .ovr(ovr)
  );
`endif

  // count the bits of D and OVR that break the word's rule
  task automatic read_word(input bit valid);
    logic [BITS:0] word = {ovr, d};
    int wrong = 0;
    reads++;
    if (valid) begin
      valid_reads++;
      valid_since_release++;
      for (int bit_index = 0; bit_index <= BITS; bit_index++)
        if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1) wrong++;
      unknown += wrong;
    end else begin
      cleared_reads++;
      for (int bit_index = 0; bit_index <= BITS; bit_index++)
        if (word[bit_index] !== 1'b0) wrong++;
      not_cleared += wrong;
    end
    if (wrong > 0 && shown < 5) begin
      shown++;
      $display("%s: D=%b OVR=%b at %.1f ns, %s", NAME, d, ovr, $realtime,
               valid ? "unknown after the first valid word" : "not cleared before the first valid word");
    end
  endtask

  // hold reset from time zero, release it, then pulse it between two clock edges
  // RST_N falls in the inactive region of time zero, so that the encoder's
  // flip-flops are already waiting on its edge. D and OVR are read 0.5 ns after
  // each fall, since the clock runs in reset and its first edge would load them
  // from the cleared stage before them anyway.
  initial begin
    #0 rst_n = 1'b0;
    #(CLEAR_READ_NS) read_word(1'b0);
    #(RELEASE_NS - CLEAR_READ_NS) rst_n = 1'b1;
    $display("%s: RST_N low from 0 ns, released at %.1f ns", NAME, $realtime);

    #(PULSE_NS - RELEASE_NS) rst_n = 1'b0;
    edges_since_release = 0;
    $display("%s: %0d valid words after the first release, RST_N pulsed at %.1f ns", NAME,
             valid_since_release, $realtime);
    if (valid_since_release < WORDS) $fatal(1, "%s: the pulse comes before %0d valid words", NAME, WORDS);
    valid_since_release = 0;
    pulsed = 1'b1;
    #(CLEAR_READ_NS) read_word(1'b0);
    #(PULSE_WIDTH_NS - CLEAR_READ_NS) rst_n = 1'b1;
  end

  // clock unknown for 1 ns, then 200 MHz
  slif_clock #(.PERIOD_NS(PERIOD_NS), .START_NS(CLOCK_START_NS)) sample_clock (.clk(clk));

  // drive and read the word of every rising edge
  always @(posedge clk) begin
    if (rst_n === 1'b1) edges_since_release++;
    sampled_at = $realtime;

    // drive the word sampled on this edge
    // The encoder takes each word on the falling edge after its sampling edge, so
    // the inputs turn known 0.2 ns before the falling edge after the second rising
    // edge past the release, and any word let through earlier reads X. Before the
    // pulse they turn unknown for every word that would appear after RST_N falls.
    #(PERIOD_NS / 2.0 - INPUT_LEAD_NS);
    if (rst_n === 1'b1 && edges_since_release >= FIRST_SAMPLED
        && !(sampled_at < PULSE_NS && sampled_at + 2.0 * PERIOD_NS > PULSE_NS)) begin
`ifdef SLIF8
      pattern = {pattern[38:0], pattern[39] ^ pattern[37] ^ pattern[20] ^ pattern[18]};
`else
      pattern = {pattern[19:0], pattern[20] ^ pattern[18]};
`endif
      inputs = pattern;
    end else begin
      inputs = 'x;
    end

    // read the word shown since this edge
    #(INPUT_LEAD_NS);
    read_word(rst_n === 1'b1 && edges_since_release >= FIRST_SHOWN);

    // print the figures
    if (pulsed && valid_since_release == WORDS) begin
      $display("%s: %0d valid words after the pulse, %0d words read, %0d of them before a first valid word", NAME,
               valid_since_release, reads, cleared_reads);
      $display("words_read = %0d", reads);
      $display("cleared_words_read = %0d", cleared_reads);
      $display("valid_words_read = %0d", valid_reads);
      $display("bits_not_cleared = %0d", not_cleared);
      $display("bits_unknown = %0d", unknown);
      $display("unknown_outputs = %0d", not_cleared + unknown);
      $finish;
    end
  end

endmodule
