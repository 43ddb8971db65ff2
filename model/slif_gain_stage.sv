// Quad gain stage

`timescale 1ns / 1ps

module slif_gain_stage (
    input  logic tick,
    input  real  vbase,
    input  real  slope,
    input  real  reference,
    input  real  gain,
    input  real  linear_range,
    input  real  knee,
    input  real  offset,
    input  real  slope_offset_s,
    input  real  pole_hz,
    input  real  delay_s,
    output real  vout
);
  import slif_model_pkg::*;

  real history[0:DEPTH-1];
  int  head = 0, tail, whole = 0;
  real fraction = 0.0, decay = 0.0, weight_old = 0.0, weight_new = 1.0;
  real delayed, delayed_last = 0.0, state = 0.0, u;

  initial for (int i = 0; i < DEPTH; i++) history[i] = 0.0;

  initial #(STEP_NS / 4.0) lag_coefficients(pole_hz, delay_s, decay, weight_old, weight_new, whole, fraction);

  always @(posedge tick) begin
    // degenerated quad, limiting at gain x linear_range
    // The threshold moves by slope_offset_s |dvb/dt|, so a rising input crosses that many
    // seconds later and a falling one as many earlier.
    head = (head == DEPTH - 1) ? 0 : head + 1;
    u = (vbase - reference - offset - slope_offset_s * ((slope < 0.0) ? -slope : slope)) / linear_range;
    history[head] = gain * linear_range * `SLIF_SATURATE(u, knee);

    // output node
    tail = (head >= whole) ? head - whole : head - whole + DEPTH;
    delayed = (1.0 - fraction) * history[tail] + fraction * history[tail == 0 ? DEPTH - 1 : tail - 1];
    state = decay * state + weight_old * delayed_last + weight_new * delayed;
    delayed_last = delayed;
    vout <= state;
  end

endmodule
