# OVR beyond full scale

Beyond about 0.44 V of differential input all four folders limit together, so every fine signal sits near zero and comparator 15 decides on its own offset. The encoder set OVR from its clamps, which need f4 (comparator 15), so OVR was left to that offset on one side of the range.

Cause: the clamp logic was the only source of OVR, and the fine code no longer tells the side once every folder limits.

Fix: the coarse channel has two more quads on the ladder's ends, (LT16, REFT) and (REFT, LT16), which cross at -400 and +400 mV. Each drives its own comparator directly (CLO is high above -400 mV, CHI above +400 mV), and the encoder sets OVR when CHI is high or CLO is low. D keeps its clamp. The two quads and comparators add about 1.2 mA at 2.5 V.

You can check it with frontend_dc, which decodes D and OVR from the tracking masters at -600, -450, -410, -390, +390, +410, +450 and +600 mV and prints ovr_errors. At tt without mismatch (`signoff sim signoff/slif.toml frontend_dc --corner tt --samples 0`, schematic) CLO crosses at -398.1 mV and CHI at +398.1 mV, and ovr_errors is 0.
