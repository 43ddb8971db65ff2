// SLIF8 encoder testbench

`timescale 1ns / 1ps

module encoder8_tb;

  localparam real PERIOD_NS = 5.0;
  localparam int  START = 8;
  localparam int  SWEEP_CASES = 256 * 65;

  logic        clk;
  logic        rst_n = 1'b0;
  logic [31:0] fine = '0;
  logic [7:0]  coarse = '0;
  logic [7:0]  d;
  logic        ovr;

  string  mode, log_path;
  real    shift;
  integer first, last, coarse_sweep, cases, reads, log_file;
  integer sample = 0, word = 0;

  encoder8 dut (.clk(clk), .rst_n(rst_n), .fine(fine), .coarse(coarse), .d(d), .ovr(ovr));

  // read the record's settings
  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "codes";
    if (!$value$plusargs("first=%d", first)) first = 0;
    if (!$value$plusargs("last=%d", last)) last = 255;
    if (!$value$plusargs("shift=%f", shift)) shift = 0.0;
    if (!$value$plusargs("coarse_sweep=%d", coarse_sweep)) coarse_sweep = 0;
    if (!$value$plusargs("log=%s", log_path)) log_path = "encoder8_tb.log";
    cases = (mode == "sweep") ? SWEEP_CASES : last - first + 1;
    reads = START + cases + 4;
    log_file = $fopen(log_path, "w");
    $display("encoder8_tb: %s, codes %0d to %0d, coarse shift %.1f LSB, swept %0d, %0d cases", mode, first, last,
             shift, coarse_sweep, cases);
  end

  // clock, 200 MHz, rising 2.5 ns into every period
  slif_clock #(.PERIOD_NS(PERIOD_NS)) sample_clock (.clk(clk));

  // release reset between clock edges
  initial begin
    #(4 * PERIOD_NS + 1.0);
    rst_n = 1'b1;
    $fwrite(log_file, "R %.4f 1\n", $realtime);
  end

  // fine state of code c
  // Beyond full scale every folding signal holds its level, so the fine code stays in the lower
  // half above it and in the upper half below it. It runs on to the middle of the ring and holds.
  function automatic int fine_state(input int c);
    if (c > 255) return (c - 256 < 31) ? c - 256 : 31;
    if (c < 0) return (c + 64 > 32) ? c + 64 : 32;
    return c % 64;
  endfunction

  // ideal fine comparators of code c
  // Fine comparator j is high when place j of the 64-place ring lies in s - 32 to s - 1.
  function automatic logic [31:0] ideal_fine(input int c);
    logic [31:0] code;
    int s;
    s = fine_state(c);
    for (int j = 0; j < 32; j++) code[j] = ((s - 1 - j) % 64 + 64) % 64 < 32;
    return code;
  endfunction

  // coarse threshold shift in LSB, cycling over the codes
  function automatic real swept(input int n, input int phase);
    case ((n + phase) % 7)
      0: return -15.0;
      1: return -10.0;
      2: return -5.0;
      3: return 0.0;
      4: return 5.0;
      5: return 10.0;
      default: return 15.0;
    endcase
  endfunction

  // coarse comparators of code c, threshold t at code 16 + 32 t raised by its shift
  function automatic logic [7:0] ideal_coarse(input int c, input int n);
    logic [7:0] code;
    real offset;
    for (int t = 0; t < 8; t++) begin
      offset = coarse_sweep ? swept(n, 3 * t) : shift;
      code[t] = c + 0.5 > 16 + 32 * t + offset;
    end
    return code;
  endfunction

  // drive case m of the record after every rising edge
  // In the sweep, case m is code m % 256 with the ideal comparators for m below 256, one fine
  // comparator flipped for the next 8192 and an adjacent pair around the ring for the last 8192.
  always @(posedge clk) begin
    logic [31:0] flips;
    int          n, m, c, group;

    n = sample;
    m = n - START;
    #1.5;
    flips = '0;
    if (m < 0 || m >= cases) c = 128;
    else if (mode == "sweep") begin
      c = m % 256;
      group = m / 256;
      if (group >= 33) begin
        flips[group - 33] = 1'b1;
        flips[(group - 32) % 32] = 1'b1;
      end else if (group >= 1) flips[group - 1] = 1'b1;
    end else c = first + m;
    fine <= ideal_fine(c) ^ flips;
    coarse <= ideal_coarse(c, n);
    if (m >= 0 && m < cases) $fwrite(log_file, "C %0d %0d %08h\n", n, c, flips);
  end

  always @(posedge clk) sample <= sample + 1;

  // read D and OVR 2.5 ns after every rising edge
  always @(posedge clk) begin
    int k;
    k = word;
    word <= word + 1;
    #(PERIOD_NS / 2.0);
    $fwrite(log_file, "W %0d %.4f %0d %0d %b %b\n", k, $realtime, d, ovr, (^{d, ovr}) === 1'bx, rst_n);
  end

  // stop after the last read
  initial begin
    wait (reads > 0 && word == reads);
    #(PERIOD_NS);
    $fclose(log_file);
    $finish;
  end

endmodule
