# Ring delay with 1.6k segments

The first ring had 1.6 kohm segments, 2 um wide resistors and 6 fF of wire a node. Driven by the folder loads at 4 x 97 MHz and loaded by an npn pair with a gain of 8, the fine signals lagged their static phase by 210 to 306 ps, a spread of 95 ps.

Cause: the ring is a distributed RC line. Four 1.6k segments between drivers, the resistors' own capacitance and the Miller capacitance of a high-gain load make the p = 2 taps far slower than the driver taps, and the series resistors, which only add R times the load capacitance, cannot equalise that.

Fix: 800 ohm segments (3.2k between drivers, still twice the 1.6k folder load), 1 um wide segments, 3 fF of wire a node, and a comparator preamp with a gain near 2. The series resistors became 462, 116, 0 and 116 ohm, which equalise the taps' source resistance to 1.37k. The delays are now 50 to 63 ps. The spread is 13.1 ps (ring_delay at tt, schematic), against a 10 ps target, which is still missed.
