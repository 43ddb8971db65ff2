# Encoder routing tracks

# Align the signal layers with the cells
# The platform's pitches miss the pins, which made pin access slow. Here every
# signal layer runs on the site width (0.48 um) across and on a ninth of the
# row height (0.42 um) up.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# Power layers as in the platform
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
