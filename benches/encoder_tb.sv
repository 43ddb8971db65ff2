// Encoder testbench around the model

`timescale 1ns / 1ps

module encoder_tb;
  import slif_model_pkg::*;

  localparam real LSB = 0.0125;
  localparam int  SWEEP_START = 8;
  localparam int  SWEEP_CASES = 64 * 33;

  logic        clk;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  logic [20:0] decision;
  logic        dclk;
  real         margin[0:20];

  logic [15:0] fine = '0;
  logic        c24 = 1'b0, c40 = 1'b0, w = 1'b0, clo = 1'b1, chi = 1'b0;
  logic [5:0]  d;
  logic        ovr;

  string  mode, bubbles, log_path;
  real    frequency, amplitude, ramp_start, ramp_stop;
  real    c24_shift, c40_shift, window_shift;
  integer reads, reset_at, reset_cycles, coarse_override, coarse_sweep, log_file;
  integer sample = 0, word = 0, wrap_bubbles = 0;

  slif_front front (.clk(clk), .vin(vin), .decision(decision), .dclk(dclk), .margin(margin));

  encoder dut (
      .clk(dclk), .rst_n(rst_n), .fine(fine), .c24(c24), .c40(c40), .w(w), .clo(clo), .chi(chi),
      .d(d), .ovr(ovr)
  );

  // read the record's settings
  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "ramp";
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 1.0e6;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.39;
    if (!$value$plusargs("start=%f", ramp_start)) ramp_start = -0.45;
    if (!$value$plusargs("stop=%f", ramp_stop)) ramp_stop = 0.45;
    if (!$value$plusargs("reads=%d", reads)) reads = 200;
    if (!$value$plusargs("bubbles=%s", bubbles)) bubbles = "none";
    if (!$value$plusargs("coarse_override=%d", coarse_override)) coarse_override = 0;
    if (!$value$plusargs("coarse_sweep=%d", coarse_sweep)) coarse_sweep = 0;
    if (!$value$plusargs("c24_shift=%f", c24_shift)) c24_shift = 0.0;
    if (!$value$plusargs("c40_shift=%f", c40_shift)) c40_shift = 0.0;
    if (!$value$plusargs("window_shift=%f", window_shift)) window_shift = 0.0;
    if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = -1;
    if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 5;
    if (!$value$plusargs("log=%s", log_path)) log_path = "encoder_tb.log";
    log_file = $fopen(log_path, "w");
    $display("encoder_tb: %s input, %s bubbles, coarse shifts %0d/%0d, %0d reads", mode, bubbles,
             coarse_override, coarse_sweep, reads);
  end

  // input at time t
  function automatic real source(input real t);
    if (mode == "ramp") return ramp_start + (ramp_stop - ramp_start) * t / (reads * PERIOD_NS * 1e-9);
    return amplitude * $sin(2.0 * PI * frequency * t);
  endfunction

  // clock, 200 MHz, rising 2.5 ns into every period
  slif_clock #(.PERIOD_NS(PERIOD_NS)) sample_clock (.clk(clk));

  // drive the input every model step, half a step early as the model reads it
  always #(STEP_NS) vin = source($realtime * 1e-9 - STEP_S / 2.0);

  // reset at the start and, if asked, in the middle of the record
  // Assertion and release fall between clock edges, since RST_N is asynchronous.
  initial begin
    #(4 * PERIOD_NS + 1.0);
    rst_n = 1'b1;
    $fwrite(log_file, "R %.4f 1\n", $realtime);
    if (reset_at >= 0) begin
      wait (sample == reset_at + 1);
      #1.3;
      rst_n = 1'b0;
      $fwrite(log_file, "R %.4f 0\n", $realtime);
      #(reset_cycles * PERIOD_NS + 0.9);
      rst_n = 1'b1;
      $fwrite(log_file, "R %.4f 1\n", $realtime);
    end
  end

  // ring position q of the doubled ring, comparators 0 to 15 then their complements
  function automatic logic ring_bit(input logic [15:0] code, input int q);
    q = (q % 32 + 32) % 32;
    return (q < 16) ? code[q] : !code[q - 16];
  endfunction

  // physical comparator of ring position q
  function automatic int comparator_of(input int q);
    return (q % 16 + 16) % 16;
  endfunction

  // coarse threshold shift in LSB, cycling over the sweep
  function automatic real swept(input int n, input int phase);
    case ((n + phase) % 7)
      0: return -7.9;
      1: return -5.0;
      2: return -2.0;
      3: return 0.0;
      4: return 2.0;
      5: return 5.0;
      default: return 7.9;
    endcase
  endfunction

  // ideal comparator outputs of code k, fine comparators then C24, C40, W, CLO and CHI
  // Fine comparator j is high when place j of the 32-place ring lies in k - 16 to k - 1.
  function automatic logic [20:0] ideal_decision(input int k);
    real value;
    logic [15:0] code;
    value = (k - 31.5) * LSB;
    for (int j = 0; j < 16; j++) code[j] = ((k - 1 - j) % 32 + 32) % 32 < 16;
    return {value > 0.4, value > -0.4, value > -0.3 && value < 0.3, value > 0.1, value > -0.1, code};
  endfunction

  // drive the encoder directly in the sweep
  // Case m is code m % 64 with the ideal comparators for m below 64, one fine comparator
  // flipped for the next 1024 and an adjacent pair around the ring for the last 1024.
  always @(posedge clk) if (mode == "sweep") begin
    logic [20:0] ideal;
    logic [15:0] flips;
    int          n, m, k, group;

    n = sample;
    m = n - SWEEP_START;
    #1.5;
    k = (m < 0 || m >= SWEEP_CASES) ? 32 : m % 64;
    group = (m < 0 || m >= SWEEP_CASES) ? 0 : m / 64;
    ideal = ideal_decision(k);
    flips = '0;
    if (group >= 17) begin
      flips[group - 17] = 1'b1;
      flips[(group - 16) % 16] = 1'b1;
    end else if (group >= 1) flips[group - 1] = 1'b1;
    fine <= ideal[15:0] ^ flips;
    {chi, clo, w, c40, c24} <= ideal[20:16];
    if (m >= 0 && m < SWEEP_CASES) $fwrite(log_file, "C %0d %0d %04h\n", n, k, flips);
  end

  // corrupt the comparator outputs before the encoder captures them
  // The comparators settle about 0.64 ns after the rising edge and the encoder captures on
  // the falling edge of DCLK 3.1 ns after it, so the corrupted copy is driven at 1.5 ns.
  always @(posedge clk) if (mode != "sweep") begin
    real         edge_input, shift24, shift40, shift_window;
    logic [15:0] code, flips;
    int          falling, edges, kind, n, distance, side;

    n = sample;
    edge_input = source($realtime * 1e-9);
    #1.5;
    code = decision[15:0];

    // find the ring's one falling edge
    edges = 0;
    falling = 0;
    for (int q = 0; q < 32; q++)
      if (ring_bit(code, q - 1) && !ring_bit(code, q)) begin
        edges++;
        falling = q;
      end

    // place the bubbles
    // A bubble with two or more right comparators between it and the edge must vanish. One
    // with a single comparator between is the same pattern as the edge one place over
    // (1101 0000 is both), so its word may move one code toward the bubble.
    flips = '0;
    kind = 0;
    if (edges != 1) kind = 9;
    else if (bubbles == "single") begin
      distance = 2 + n % 4;
      side = (n / 4) % 2;
      flips[comparator_of(side ? falling + distance : falling - 1 - distance)] = 1'b1;
      kind = 1;
    end else if (bubbles == "double") begin
      distance = 2 + n % 3;
      if ((n / 3) % 2) begin
        flips[comparator_of(falling - 1 - distance)] = 1'b1;
        flips[comparator_of(falling + 2 + (n / 6) % 3)] = 1'b1;
      end else begin
        flips[comparator_of(falling - 1 - distance)] = 1'b1;
        flips[comparator_of(falling - 4 - distance)] = 1'b1;
      end
      kind = 1;
    end else if (bubbles == "near") begin
      side = n % 2;
      flips[comparator_of(side ? falling + 1 : falling - 2)] = 1'b1;
      kind = side ? 3 : 2;
    end
    if (flips[0] || flips[15]) wrap_bubbles++;
    fine <= code ^ flips;

    // coarse bits, from the model or from shifted thresholds on the sampled input
    // A positive shift raises a threshold, so its bit switches late on a rising input.
    if (coarse_override) begin
      shift24 = coarse_sweep ? swept(n, 0) : c24_shift;
      shift40 = coarse_sweep ? swept(n, 3) : c40_shift;
      shift_window = coarse_sweep ? swept(n, 5) : window_shift;
      c24 <= edge_input > -0.1 + shift24 * LSB;
      c40 <= edge_input > 0.1 + shift40 * LSB;
      w <= (edge_input > -0.3 - shift_window * LSB) && (edge_input < 0.3 + shift_window * LSB);
    end else begin
      c24 <= decision[16];
      c40 <= decision[17];
      w <= decision[18];
    end
    clo <= decision[19];
    chi <= decision[20];
    $fwrite(log_file, "S %0d %.9e %0d %04h %0d\n", n, edge_input, kind, flips, falling);
  end

  always @(posedge clk) sample <= sample + 1;

  // read D and OVR 2.5 ns after every rising edge of DCLK
  always @(posedge dclk) begin
    int k;
    k = word;
    word <= word + 1;
    #(PERIOD_NS / 2.0);
    $fwrite(log_file, "W %0d %.4f %0d %0d %b %b\n", k, $realtime, d, ovr, (^{d, ovr}) === 1'bx, rst_n);
  end

  // stop after the last read
  initial begin
    wait (word == reads);
    #(PERIOD_NS);
    if (mode != "sweep") $fwrite(log_file, "B %0d\n", wrap_bubbles);
    $fclose(log_file);
    $finish;
  end

endmodule
