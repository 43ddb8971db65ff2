// Circular interpolation ring

`timescale 1ns / 1ps

module slif_ring (
    input  logic tick,
    input  real  folder[0:3],
    input  real  load_ratio,
    input  real  tap_error[0:15],
    output real  comparator_input[0:15],
    output real  comparator_input_last[0:15],
    output real  updated_ns
);
  real coupling[0:3][0:3];
  real driver[0:4];
  real fine[0:15];

  // solve the driver nodes for the folders' open-circuit outputs
  // Each folder drives its node through its load resistor, and four segments tie the node to
  // each neighbour. load_ratio is the load over those four segments. The negative half of the
  // ring mirrors the positive one, so the differential nodes obey
  // (1 + 2 a) d[m] - a (d[m-1] + d[m+1]) = u[m], with d[-1] = -d[3] and d[4] = -d[0].
  initial begin
    real system[0:3][0:7];
    real pivot, factor;
    #(slif_model_pkg::STEP_NS / 4.0);
    for (int row = 0; row < 4; row++)
      for (int column = 0; column < 8; column++)
        system[row][column] = (column == row) ? 1.0 + 2.0 * load_ratio : (column == row + 4) ? 1.0 : 0.0;
    for (int row = 0; row < 3; row++) begin
      system[row][row + 1] = -load_ratio;
      system[row + 1][row] = -load_ratio;
    end
    system[0][3] = load_ratio;
    system[3][0] = load_ratio;
    for (int row = 0; row < 4; row++) begin
      pivot = system[row][row];
      for (int column = 0; column < 8; column++) system[row][column] = system[row][column] / pivot;
      for (int other = 0; other < 4; other++)
        if (other != row) begin
          factor = system[other][row];
          for (int column = 0; column < 8; column++)
            system[other][column] = system[other][column] - factor * system[row][column];
        end
    end
    for (int row = 0; row < 4; row++)
      for (int column = 0; column < 4; column++) coupling[row][column] = system[row][column + 4];
  end

  always @(posedge tick) begin
    // load the drivers
    for (int m = 0; m < 4; m++)
      driver[m] = coupling[m][0] * folder[0] + coupling[m][1] * folder[1]
                + coupling[m][2] * folder[2] + coupling[m][3] * folder[3];
    driver[4] = -driver[0];

    // interpolate by p/4 between neighbouring drivers
    // Fine signal 4m + p lies p quarters from driver m. Comparator j reads fine signal j - 1,
    // and comparator 0 the complement of fine signal 15. Each tap's delay into its comparator
    // is a pure delay, which the comparator takes as an earlier latching instant.
    for (int i = 0; i < 16; i++)
      fine[i] = (1.0 - (i % 4) / 4.0) * driver[i / 4] + ((i % 4) / 4.0) * driver[i / 4 + 1];
    for (int j = 0; j < 16; j++) comparator_input_last[j] <= comparator_input[j];
    comparator_input[0] <= -fine[15] + tap_error[0];
    for (int j = 1; j < 16; j++) comparator_input[j] <= fine[j - 1] + tap_error[j];
    updated_ns <= $realtime;
  end

endmodule
