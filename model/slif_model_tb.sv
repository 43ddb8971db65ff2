// SLIF model testbench

`timescale 1ns / 1ps

module slif_model_tb;
  import slif_model_pkg::*;

  logic       clk;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  logic [5:0] d;
  logic       ovr, dclk;
  real        margin[0:20];

  real    frequency, amplitude, phase_deg, ramp_start, ramp_stop;
  integer reads, codes_file, margins_file;
  string  mode, codes_path, margins_path;

  slif_model dut (
      .clk(clk), .rst_n(rst_n), .vin(vin), .d(d), .ovr(ovr), .dclk(dclk), .margin(margin)
  );

  // read the stimulus
  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "sine";
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 97.02e6;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.39;
    if (!$value$plusargs("phase=%f", phase_deg)) phase_deg = -90.0;
    if (!$value$plusargs("start=%f", ramp_start)) ramp_start = -0.45;
    if (!$value$plusargs("stop=%f", ramp_stop)) ramp_stop = 0.45;
    if (!$value$plusargs("reads=%d", reads)) reads = 4200;
    if (!$value$plusargs("codes=%s", codes_path)) codes_path = "codes.txt";
    if (!$value$plusargs("margins=%s", margins_path)) margins_path = "";
    $display("model: %s input, %0d output reads", mode, reads);
  end

  // clock, 200 MHz, rising 2.5 ns into every period as in the transistor benches
  slif_clock #(.PERIOD_NS(PERIOD_NS)) sample_clock (.clk(clk));

  // reset, released after four clock cycles
  initial #(4 * PERIOD_NS + 1.0) rst_n = 1'b1;

  // drive the input every model step
  // The ramp runs from start to stop over all reads; the sine is sin(2 pi f t + phase).
  // Each value is that of half a step earlier, the instant of the tick before, because every
  // block of the model reads its input as the previous tick left it.
  // A product with $realtime loses its fraction of a time unit in Verilator 5.046, so the time
  // is copied into a real first.
  always #(STEP_NS) begin
    real now_ns, t;
    now_ns = $realtime;
    t = now_ns * 1e-9 - STEP_S / 2.0;
    if (mode == "ramp") vin = ramp_start + (ramp_stop - ramp_start) * t / (reads * PERIOD_NS * 1e-9);
    else vin = amplitude * $sin(2.0 * PI * frequency * t + phase_deg * PI / 180.0);
  end

  // record the sampled margins after every sampling edge
  // Each line holds the input at the edge and every comparator's margin at its latching
  // instant, for transition levels of the model.
  always @(posedge clk) begin
    real edge_input;
    if (margins_path != "") begin
      edge_input = vin;
      #(PERIOD_NS / 2.0 - 0.5);
      $fwrite(margins_file, "%.9e", edge_input);
      for (int j = 0; j < 21; j++) $fwrite(margins_file, " %.6e", margin[j]);
      $fwrite(margins_file, "\n");
    end
  end

  // read D and OVR once a period, 2.5 ns after each DCLK rising edge
  initial begin
    codes_file = $fopen(codes_path, "w");
    if (margins_path != "") margins_file = $fopen(margins_path, "w");
    for (int n = 0; n < reads; n++) begin
      @(posedge dclk);
      #(PERIOD_NS / 2.0);
      $fwrite(codes_file, "%0d %0d %0d\n", n, d, ovr);
    end
    $fclose(codes_file);
    if (margins_path != "") $fclose(margins_file);
    $finish;
  end

endmodule
