// Master-slave latched comparator

`timescale 1ns / 1ps

module slif_comparator (
    input  logic clk,
    input  real  vin,
    input  real  vin_last,
    input  real  updated_ns,
    input  real  offset,
    input  real  aperture_s,
    input  real  output_delay_s,
    output real  margin,
    output logic out
);
  import slif_model_pkg::*;

  real  wait_ns;
  logic decision = 1'b0;

  initial out = 1'b0;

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
        decision = margin > 0.0;
        out <= #((output_delay_s > aperture_s) ? (output_delay_s - aperture_s) * 1e9 : 0.0) decision;
      end
    join_none
  end

endmodule
