// Four-times folder with dummy pair

`timescale 1ns / 1ps

module slif_folder #(
    parameter int FOLDER = 0
) (
    input  logic tick,
    input  real  stage[0:15],
    input  real  gain,
    input  real  linear_range,
    input  real  knee,
    input  real  dummy,
    input  real  offset[0:15],
    input  real  pole_hz,
    input  real  delay_s,
    output real  vout
);
  import slif_model_pkg::*;

  real history[0:DEPTH-1];
  int  head = 0, tail, whole = 0;
  real fraction = 0.0, decay = 0.0, weight_old = 0.0, weight_new = 1.0;
  real delayed, delayed_last = 0.0, state = 0.0, u0, u1, u2, u3;

  initial for (int i = 0; i < DEPTH; i++) history[i] = 0.0;

  initial #(STEP_NS / 4.0) lag_coefficients(pole_hz, delay_s, decay, weight_old, weight_new, whole, fraction);

  always @(posedge tick) begin
    // sum the pairs with alternating sign, less the dummy's tail
    // Each pair's offset stands for its own mismatch and that of the tails and loads which
    // its crossing balances, referred to the stage output.
    // This is the open-circuit output, the load resistor times the steered current;
    // slif_ring adds the ring's loading.
    head = (head == DEPTH - 1) ? 0 : head + 1;
    u0 = (stage[FOLDER] - offset[FOLDER]) / linear_range;
    u1 = (stage[FOLDER + 4] - offset[FOLDER + 4]) / linear_range;
    u2 = (stage[FOLDER + 8] - offset[FOLDER + 8]) / linear_range;
    u3 = (stage[FOLDER + 12] - offset[FOLDER + 12]) / linear_range;
    history[head] = gain * linear_range * (`SLIF_SATURATE(u0, knee) - `SLIF_SATURATE(u1, knee)
                                         + `SLIF_SATURATE(u2, knee) - `SLIF_SATURATE(u3, knee) - dummy);

    // output node
    tail = (head >= whole) ? head - whole : head - whole + DEPTH;
    delayed = (1.0 - fraction) * history[tail] + fraction * history[tail == 0 ? DEPTH - 1 : tail - 1];
    state = decay * state + weight_old * delayed_last + weight_new * delayed;
    delayed_last = delayed;
    vout <= state;
  end

endmodule
