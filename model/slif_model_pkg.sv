// SLIF model constants and transfer curves

`timescale 1ns / 1ps

package slif_model_pkg;

  // sample clock
  localparam real PERIOD_NS = 5.0;

  // model time step, 100 steps a clock period unless SLIF_STEP_PS sets another
`ifdef SLIF_STEP_PS
  localparam real STEP_S = `SLIF_STEP_PS * 1e-12;
`else
  localparam real STEP_S = 50e-12;
`endif
  localparam real STEP_NS = STEP_S * 1e9;
  localparam real PI = 3.14159265358979;

  // longest delay line, in steps
  localparam int DEPTH = 64;

  // degenerated-pair limiter
  // Slope 1 at zero and limits at +/-1. The knee sets how sharply it turns: 2.5 is close to
  // tanh, and larger values approach a hard clip as emitter degeneration does. It is a macro,
  // not a function, because a function call costs Icarus more than the arithmetic; its
  // argument must be a plain variable.
`define SLIF_SATURATE(u, knee) \
    ((u) / ((1.0 + (((u) < 0.0) ? -(u) : (u)) ** (knee)) ** (1.0 / (knee))))

  // register steps from the input to the comparators
  // Every block reads its inputs as the previous tick left them, so each block on a path adds
  // one step: the input network, a gain stage, a folder and the ring on the fine path, the
  // input network and the coarse channel on the coarse path. The comparators latch that much
  // later to see the signal of the intended instant.
  localparam int FINE_REGISTERS = 4;
  localparam int COARSE_REGISTERS = 2;

  // pole and delay coefficients
  // The pole is discretised exactly for an input that is linear between steps:
  // y[n] = decay y[n-1] + weight_old x[n-1] + weight_new x[n]. A delay below zero is taken as
  // none.
  task automatic lag_coefficients(input real pole_hz, input real delay_s, output real decay,
                                  output real weight_old, output real weight_new,
                                  output int whole, output real fraction);
    real tau, steps;
    if (pole_hz > 0.0) begin
      tau = 1.0 / (2.0 * PI * pole_hz);
      decay = $exp(-STEP_S / tau);
      weight_new = 1.0 - tau * (1.0 - decay) / STEP_S;
      weight_old = 1.0 - decay - weight_new;
    end else begin
      decay = 0.0;
      weight_old = 0.0;
      weight_new = 1.0;
    end
    steps = delay_s / STEP_S;
    if (steps < 0.0) steps = 0.0;
    if (steps > DEPTH - 2) begin
      $display("model: a delay of %g s is cut to the delay line's %g s", delay_s, (DEPTH - 2) * STEP_S);
      steps = DEPTH - 2;
    end
    whole = $rtoi(steps);
    fraction = steps - whole;
  endtask

endpackage
