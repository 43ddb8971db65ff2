// Coarse folding channel

`timescale 1ns / 1ps

module slif_coarse (
    input  logic tick,
    input  real  vbase,
    input  real  quad_threshold[0:5],
    input  real  quad_gain[0:5],
    input  real  quad_range[0:5],
    input  real  quad_knee[0:5],
    input  real  fold_gain[0:1],
    input  real  fold_range[0:1],
    input  real  fold_knee[0:1],
    input  real  window_gain,
    input  real  window_range,
    input  real  window_knee,
    input  real  window_dummy,
    input  real  pole_hz[0:4],
    output real  comparator_input[0:4],
    output real  comparator_input_last[0:4],
    output real  updated_ns
);
  import slif_model_pkg::*;

  real quad[0:5];
  real u, u_low, u_high;
  real coarse_static[0:4];
  int  whole;
  real fraction;
  real decay[0:4], weight_old[0:4], weight_new[0:4];
  real static_last[0:4], state[0:4];

  // poles only: the path's delay is taken by the comparators as an earlier latching instant
  initial begin
    #(STEP_NS / 4.0);
    for (int c = 0; c < 5; c++) begin
      lag_coefficients(pole_hz[c], STEP_S, decay[c], weight_old[c], weight_new[c], whole, fraction);
      static_last[c] = 0.0;
      state[c] = 0.0;
    end
  end

  always @(posedge tick) begin
    // quads at -100, +100, -300, +300, -400 and +400 mV
    for (int q = 0; q < 6; q++) begin
      u = (vbase - quad_threshold[q]) / quad_range[q];
      quad[q] = quad_gain[q] * quad_range[q] * `SLIF_SATURATE(u, quad_knee[q]);
    end

    // fold the +/-100 mV quads once for C24 and C40, window the +/-300 mV ones for W
    // The quads on the ladder's ends drive the overrange comparators directly.
    for (int f = 0; f < 2; f++) begin
      u = quad[f] / fold_range[f];
      coarse_static[f] = fold_gain[f] * fold_range[f] * `SLIF_SATURATE(u, fold_knee[f]);
    end
    u_low = quad[2] / window_range;
    u_high = quad[3] / window_range;
    coarse_static[2] = window_gain * window_range
                     * (`SLIF_SATURATE(u_low, window_knee) - `SLIF_SATURATE(u_high, window_knee) - window_dummy);
    coarse_static[3] = quad[4];
    coarse_static[4] = quad[5];

    // output nodes
    for (int c = 0; c < 5; c++) comparator_input_last[c] <= comparator_input[c];
    for (int c = 0; c < 5; c++) begin
      state[c] = decay[c] * state[c] + weight_old[c] * static_last[c] + weight_new[c] * coarse_static[c];
      static_last[c] = coarse_static[c];
      comparator_input[c] <= state[c];
    end
    updated_ns <= $realtime;
  end

endmodule
