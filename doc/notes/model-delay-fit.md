# Delays of the model's blocks

The first parameter set took every block's pole and delay from one fit to the harmonics of the 97 MHz transient. On the unit-by-unit extracted core at tt, the gain stages then came out with poles from 0.77 GHz at the ends of the range to 55 GHz in the middle, and delays from 158 to 290 ps, for 16 copies of one circuit.

Cause: a stage near the end of the range crosses near the sine's peak and sees little more than the fundamental, where a pole and a delay trade against each other. The zero crossings, which set the codes, were also not what the fit weighted most.

Fix: one pole for all 16 stages and one for the four folders, each fitted to the harmonics of every copy at once, and every delay from the zero crossings: the mean time by which a block's simulated output crosses after its drive, less the time by which the fitted pole alone would make it cross late. The ring taps (no pole) and the masters are fitted the same way. At tt the stages then have a 5.9 GHz pole and delays of 272 to 294 ps, and the ring taps 15.7 ps at a driver, 42.4 ps a quarter away and 53.1 ps midway between two drivers.

The crossings showed a second effect that a delay cannot carry. A gain stage crosses earlier on a rising input than on a falling one near the bottom of the range, and later near the top. At tt the difference is 166 ps for G0, 13 and 14 ps for G7 and G8 and 134 ps for G15 (288 and 228 ps for G0 and G15 at slow, 84 and 71 ps at fast), so on the sine each stage's threshold moves outward, by up to about 10 mV for G3 at tt, whose crossings come at 0.19 V/ns. The tap pairs' own move is already in the drive, so it is not the ladder. The model keeps the mean as the stage's delay and half the difference as a shift of its threshold by that many seconds times |dvb/dt|. Without the shift the model's SNDR at 97 MHz rises from 33.44 to 34.50 dB at tt. Its cause in the circuit has not been isolated; charge that the input pairs' emitter nodes take from the signal current only while the input side conducts would act this way.
