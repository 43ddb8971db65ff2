# Folder output followers

The plan put two emitter followers after each folder to drive the ring. The stack does not fit at 2.3 V and -20 C.

Cause: below the folder's collectors (about AVDD - 0.5 V) a follower and the comparator preamp each take a Vbe of 0.85 to 0.87 V at the slow corner, which leaves the preamp's emitters near 0.1 to 0.2 V, with no room for a tail and its emitter resistor.

Fix: the folder's own 1.6k loads drive the ring, so the ring and the comparator inputs sit at about AVDD - 0.5 V and the preamp tails keep 0.6 V or more at slow. The ring's segments were sized against the 1.6k source (four segments of 800 ohm between drivers), and its series resistors use the taps' resistance with these drivers. This also saves the eight followers' 2 mA.
