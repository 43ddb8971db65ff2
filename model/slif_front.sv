// SLIF analog front end and comparators, real-number model

`timescale 1ns / 1ps

module slif_front (
    input  logic        clk,
    input  real         vin,
    output logic [20:0] decision,
    output logic        dclk,
    output real         margin[0:20]
);
  import slif_model_pkg::*;

  // parameters, filled in by the generated slif_model_params.svh
  real source_gain, source_pole_hz, source_delay_s;
  real tap_level[0:15], tap_slope_s[0:15];
  real stage_gain[0:15], stage_range[0:15], stage_knee[0:15], stage_offset[0:15];
  real stage_slope_offset_s[0:15];
  real stage_pole_hz[0:15], stage_delay_s[0:15];
  real folder_gain[0:3], folder_range[0:3], folder_knee[0:3], folder_dummy[0:3];
  real folder_pole_hz[0:3], folder_delay_s[0:3];
  real ring_load_ratio;
  real ring_error[0:15], ring_delay_s[0:15];
  real quad_threshold[0:5], quad_gain[0:5], quad_range[0:5], quad_knee[0:5];
  real fold_gain[0:1], fold_range[0:1], fold_knee[0:1];
  real window_gain, window_range, window_knee, window_dummy;
  real coarse_pole_hz[0:4], coarse_delay_s[0:4];
  real comparator_offset[0:20], comparator_delay_s[0:20];
  real sample_delay_s, output_delay_s, dclk_delay_s;

  // mismatch draw and comparator noise, zero unless +draw names a file
  // The file holds whitespace-separated values in this order: 16 stage offsets, 16 folder
  // pair offsets (by the stage each pair takes), 21 comparator offsets and 16 tap-pair errors,
  // all added to the fitted values, then 21 comparator noise sigmas and the noise seed.
  real folder_offset[0:15], comparator_noise[0:20];
  int  noise_seed = 1;

  initial begin
`include "slif_model_params.svh"
    for (int k = 0; k < 16; k++) folder_offset[k] = 0.0;
    for (int j = 0; j < 21; j++) comparator_noise[j] = 0.0;
    read_draw();
    scale_folders();
  end

  // scale the folders' gain, linear range and pole about the fitted ones, for the folder sweep
  task automatic scale_folders;
    real gain_scale, range_scale, pole_scale;
    if (!$value$plusargs("folder_gain_scale=%f", gain_scale)) gain_scale = 1.0;
    if (!$value$plusargs("folder_range_scale=%f", range_scale)) range_scale = 1.0;
    if (!$value$plusargs("folder_pole_scale=%f", pole_scale)) pole_scale = 1.0;
    if (gain_scale == 1.0 && range_scale == 1.0 && pole_scale == 1.0) return;
    for (int m = 0; m < 4; m++) begin
      folder_gain[m] *= gain_scale;
      folder_range[m] *= range_scale;
      folder_pole_hz[m] *= pole_scale;
    end
    $display("model: folder gain x%g, linear range x%g, pole x%g", gain_scale, range_scale, pole_scale);
  endtask

  task automatic read_draw;
    string path;
    int    file, count;
    real   value;
    if (!$value$plusargs("draw=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model error: cannot open the draw file %s", path);
      $finish;
    end
    count = 0;
    for (int k = 0; k < 16; k++) begin count += $fscanf(file, "%f", value); stage_offset[k] += value; end
    for (int k = 0; k < 16; k++) begin count += $fscanf(file, "%f", value); folder_offset[k] = value; end
    for (int j = 0; j < 21; j++) begin count += $fscanf(file, "%f", value); comparator_offset[j] += value; end
    for (int k = 0; k < 16; k++) begin count += $fscanf(file, "%f", value); tap_level[k] += value; end
    for (int j = 0; j < 21; j++) begin count += $fscanf(file, "%f", value); comparator_noise[j] = value; end
    count += $fscanf(file, "%d", noise_seed);
    $fclose(file);
    if (count != 91) begin
      $display("model error: the draw file %s holds %0d of its 91 values", path, count);
      $finish;
    end
    $display("model: mismatch and noise from %s, noise seed %0d", path, noise_seed);
  endtask

  // model time step
  logic tick = 1'b0;
  always #(STEP_NS / 2.0) tick = ~tick;

  // input network and ladder
  real vbase, slope;
  real reference[0:15];
  slif_input_network input_network (
      .tick(tick), .vin(vin), .source_gain(source_gain), .source_pole_hz(source_pole_hz),
      .source_delay_s(source_delay_s), .tap_level(tap_level), .tap_slope_s(tap_slope_s),
      .vbase(vbase), .slope(slope), .reference(reference)
  );

  // gain stages G0..G15
  // A folder's delay, which the fit can put below zero, is carried by its four stages, each
  // of which drives that folder alone. A pure delay passes through the folder's static curve.
  real stage[0:15];
  real line_delay_s[0:15];
  always @* for (int k = 0; k < 16; k++) line_delay_s[k] = stage_delay_s[k] + folder_delay_s[k % 4];
  for (genvar k = 0; k < 16; k++) begin : gain_stage
    slif_gain_stage g (
        .tick(tick), .vbase(vbase), .slope(slope), .reference(reference[k]), .gain(stage_gain[k]),
        .linear_range(stage_range[k]), .knee(stage_knee[k]), .offset(stage_offset[k]),
        .slope_offset_s(stage_slope_offset_s[k]),
        .pole_hz(stage_pole_hz[k]), .delay_s(line_delay_s[k]), .vout(stage[k])
    );
  end

  // folders FA..FD, folder m on stages m, m + 4, m + 8 and m + 12
  real folder_out[0:3];
  for (genvar m = 0; m < 4; m++) begin : folder
    slif_folder #(.FOLDER(m)) f (
        .tick(tick), .stage(stage), .gain(folder_gain[m]), .linear_range(folder_range[m]),
        .knee(folder_knee[m]), .dummy(folder_dummy[m]), .offset(folder_offset), .pole_hz(folder_pole_hz[m]),
        .delay_s(0.0), .vout(folder_out[m])
    );
  end

  // interpolation ring
  real fine_in[0:15], fine_last[0:15], fine_updated_ns;
  slif_ring ring (
      .tick(tick), .folder(folder_out), .load_ratio(ring_load_ratio), .tap_error(ring_error),
      .comparator_input(fine_in), .comparator_input_last(fine_last), .updated_ns(fine_updated_ns)
  );

  // coarse channel
  real coarse_in[0:4], coarse_last[0:4], coarse_updated_ns;
  slif_coarse coarse (
      .tick(tick), .vbase(vbase), .quad_threshold(quad_threshold), .quad_gain(quad_gain),
      .quad_range(quad_range), .quad_knee(quad_knee), .fold_gain(fold_gain), .fold_range(fold_range),
      .fold_knee(fold_knee), .window_gain(window_gain), .window_range(window_range),
      .window_knee(window_knee), .window_dummy(window_dummy), .pole_hz(coarse_pole_hz),
      .comparator_input(coarse_in), .comparator_input_last(coarse_last), .updated_ns(coarse_updated_ns)
  );

  // latching instants
  // A comparator latches the clock buffer's delay after the edge. The pure delays behind it,
  // the master's own and the ring tap's or the coarse path's, move that instant earlier on
  // the undelayed signal, which is the same, and the model's register steps move it later.
  real aperture_s[0:20], output_from_edge_s;
  initial begin
    #(STEP_NS / 4.0);
    for (int j = 0; j < 16; j++)
      aperture_s[j] = sample_delay_s - comparator_delay_s[j] - ring_delay_s[j] + FINE_REGISTERS * STEP_S;
    for (int c = 0; c < 5; c++)
      aperture_s[16 + c] = sample_delay_s - comparator_delay_s[16 + c] - coarse_delay_s[c]
                         + COARSE_REGISTERS * STEP_S;
    output_from_edge_s = sample_delay_s + output_delay_s;
  end

  // comparators: 16 fine, then C24, C40, W, CLO and CHI
  for (genvar j = 0; j < 16; j++) begin : fine_comparator
    slif_comparator #(.INDEX(j)) comparator (
        .clk(clk), .vin(fine_in[j]), .vin_last(fine_last[j]), .updated_ns(fine_updated_ns),
        .offset(comparator_offset[j]), .noise_sigma(comparator_noise[j]), .noise_seed(noise_seed),
        .aperture_s(aperture_s[j]), .output_delay_s(output_from_edge_s),
        .margin(margin[j]), .out(decision[j])
    );
  end
  for (genvar c = 0; c < 5; c++) begin : coarse_comparator
    slif_comparator #(.INDEX(16 + c)) comparator (
        .clk(clk), .vin(coarse_in[c]), .vin_last(coarse_last[c]), .updated_ns(coarse_updated_ns),
        .offset(comparator_offset[16 + c]), .noise_sigma(comparator_noise[16 + c]), .noise_seed(noise_seed),
        .aperture_s(aperture_s[16 + c]),
        .output_delay_s(output_from_edge_s), .margin(margin[16 + c]), .out(decision[16 + c])
    );
  end

  // encoder clock from the clock buffer
  always @(clk) dclk <= #(dclk_delay_s * 1e9) clk;

endmodule
