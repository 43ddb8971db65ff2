# OVR beyond full scale

Beyond about 0.44 V of differential input all four folders limit together, so every fine signal sits near zero and comparator 15 decides on its own offset. The encoder set OVR from its clamps, which need f4 (comparator 15), so OVR was left to that offset on one side of the range.

Cause: the clamp logic was the only source of OVR, and the fine code no longer tells the side once every folder limits.

Fix: the coarse channel has two more quads on the ladder's ends, (LT16, REFT) and (REFT, LT16), which cross at -400 and +400 mV. Each drives its own comparator directly (CLO is high above -400 mV, CHI above +400 mV), and the encoder sets OVR when CHI is high or CLO is low. D keeps its clamp from W and is also clamped to 0 while CLO is low and to 63 while CHI is high. Over the 20 mismatch samples at tt the W clamp alone would also have given the right D at -600, -450, +450 and +600 mV (80 of 80 points, from the masters), so the second clamp is a safeguard. The quads on the ladder's ends have eight units a transistor, twice the other coarse quads, because OVR is judged 10 mV either side of +/-400 mV. The comparator bench draws 0.34 mA a comparator at tt, and with about 230 uA a quad the two channels add about 1.1 mA at 2.5 V. The power of the whole converter with them has not been simulated here.

You can check it with frontend_dc, which decodes D and OVR from the tracking masters at -600, -450, -410, -390, +390, +410, +450 and +600 mV and prints ovr_errors.

| run (frontend_dc, schematic) | CLO threshold | CHI threshold | ovr_errors |
| --- | --- | --- | --- |
| tt | -398.1 mV | +398.1 mV | 0 |
| slow | -393.7 mV | +393.7 mV | 0 |
| fast | -402.0 mV | +402.0 mV | 0 |
| 20 mismatch samples at tt | -409.1 to -390.9 mV | +390.1 to +412.5 mV | 0 in 19, 1 in sample 19 |

The thresholds follow the ladder's span, which mismatch between the ladder and the IREF resistor moves by up to 3 % (12.27 to 12.88 mV a code over the 20 samples). Sample 19 has the longest span, and its CHI crosses at +412.5 mV, beyond the +410 mV point. Measured from the middle in LSB of the sample's own ladder, every threshold lies between 31.1 and 32.4 LSB, where 32 is the design value.
