// Master-slave latched comparator

`timescale 1ns / 1ps

module slif_comparator #(
    parameter int INDEX = 0
) (
    input  logic clk,
    input  real  vin,
    input  real  vin_last,
    input  real  updated_ns,
    input  real  offset,
    input  real  noise_sigma,
    input  int   noise_seed,
    input  real  aperture_s,
    input  real  output_delay_s,
    output real  margin,
    output logic out
);
  import slif_model_pkg::*;

  real  wait_ns;
  logic decision = 1'b0;

  initial out = 1'b0;

  // input noise, one Gaussian draw a decision
  // A 32-bit xorshift generator a comparator, seeded from the noise seed and the comparator's
  // index, feeds the Box-Muller transform, so a draw gives the same noise in every simulator.
  int unsigned state = 0;
  real         spare = 0.0;
  logic        spare_ready = 1'b0;

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  initial begin
    #(STEP_NS / 4.0);
    state = 32'h9e3779b9 ^ (32'(noise_seed) * 32'd2654435761) ^ (32'(INDEX + 1) * 32'd40503);
    if (state == 0) state = 32'd1;
  end

  // latch at the aperture instant of every rising edge
  // An aperture before the edge is taken a period after the edge before. The input is
  // interpolated between the last two model steps, which the ring and the coarse channel hand
  // over with the time of the newer one.
  always @(posedge clk) begin
    wait_ns = (aperture_s < 0.0) ? PERIOD_NS + aperture_s * 1e9 : aperture_s * 1e9;
    fork
      begin
        #(wait_ns);
        margin = vin + (vin - vin_last) * ($realtime - updated_ns) / STEP_NS - offset;
        if (noise_sigma > 0.0) margin += noise_sigma * gaussian();
        decision = margin > 0.0;
        out <= #((output_delay_s > aperture_s) ? (output_delay_s - aperture_s) * 1e9 : 0.0) decision;
      end
    join_none
  end

endmodule
