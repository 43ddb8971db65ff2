# Comparator level shift headroom

The first plan drove the level-shift pair straight from the slave's collectors, with the collector of one side on the diode of an HV PMOS mirror and the other side on AVDD. The hand budget showed that neither side works, so the plan was changed before the first simulation.

Cause: the slave's collectors sit within 0.25 V of AVDD, so the pair's emitters sit one Vbe below AVDD, while the PMOS diode needs 1.0 to 1.3 V at 50 uA (its threshold is near 0.9 V). The collector on the diode would then sit below its own emitter. The side on AVDD, when off, sees the two Vbe between AVDD and the pair's emitters, 1.7 V at 2.3 V and -20 C.

Fix: two emitter followers (60k pull-downs, about 27 uA each) take the slave's levels one Vbe down, so xqa keeps at least 0.34 V of VCE at the slow corner and 0.23 V at the fast one. The reference side, xqb, is diode-connected, so its VCE is one Vbe whatever its state. The clock buffer's level shift needs no followers, because the clock lines are already one Vbe below AVDD, and its reference side is diode-connected for the same reason.
