// Input network and reference ladder

`timescale 1ns / 1ps

module slif_input_network (
    input  logic tick,
    input  real  vin,
    input  real  source_gain,
    input  real  source_pole_hz,
    input  real  source_delay_s,
    input  real  tap_level[0:15],
    input  real  tap_slope_s[0:15],
    output real  vbase,
    output real  slope,
    output real  reference[0:15]
);
  import slif_model_pkg::*;

  real history[0:DEPTH-1];
  int  head = 0, tail, whole = 0;
  real fraction = 0.0, decay = 0.0, weight_old = 0.0, weight_new = 1.0;
  real delayed, delayed_last = 0.0, state = 0.0, state_last = 0.0;

  initial slope = 0.0;

  initial for (int i = 0; i < DEPTH; i++) history[i] = 0.0;

  initial #(STEP_NS / 4.0)
    lag_coefficients(source_pole_hz, source_delay_s, decay, weight_old, weight_new, whole, fraction);

  always @(posedge tick) begin
    // 50 ohm a side against the input bases
    head = (head == DEPTH - 1) ? 0 : head + 1;
    history[head] = source_gain * vin;
    tail = (head >= whole) ? head - whole : head - whole + DEPTH;
    delayed = (1.0 - fraction) * history[tail] + fraction * history[tail == 0 ? DEPTH - 1 : tail - 1];
    state_last = state;
    state = decay * state + weight_old * delayed_last + weight_new * delayed;
    delayed_last = delayed;
    vbase <= state;

    slope <= (state - state_last) / STEP_S;
  end

  // move each stage's tap pair with the input slope
  // Stage k compares against the tap difference t(15 - k) - t(k), and the base-emitter
  // charge of the tap-side units pulls it by a coefficient times the slope.
  for (genvar k = 0; k < 16; k++) begin : tap_pair
    assign reference[k] = tap_level[k] + tap_slope_s[k] * slope;
  end

endmodule
