# Gain stages 0 and 15 on a floating tap

In the first front-end DC run gain stage G0 crossed zero at +69 mV instead of -375 mV, and every fine signal was shifted, with a peak DNL of 3.1 LSB.

Cause: the generator named the top tap LT0, but the ladder's top is the port REFT. G0's VINN pair and G15's VINP pair were biased from a node with nothing else on it.

Fix: the generator maps tap 0 to REFT. The front end's systematic figures are then DNL 0.11 LSB and INL 0.21 LSB (front-end DC, tt, schematic, no comparator load).
