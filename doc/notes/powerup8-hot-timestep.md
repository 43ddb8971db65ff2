# powerup8 stopping at 85 C

The first run of make slif8_points (commit 86212fd) ran powerup8 at every corner's supply and both ends of the temperature range. Four of the six points passed, with the highest VCE at 1.458 V (slow, -20 C). The two hot points at tt and fast stopped with 'timestep too small' at 2.276 us and 2.171 us, the first ramp of AVDD at about 1.6 V and 1.5 V, each naming the cascode xcore.xqcn35 of the last gain stage. Their VCE up to the stop was 1.154 and 1.144 V.

These stops fall where SLIF's powerup bench stopped in its first runs, as VBH first turns the reference on during the AVDD ramp (the note "Power-up transient stopping as the bias comes up"). ngspice names the first device that failed its check, which need not be the cause. The cause was not found in this record. The row vce8_powerup_temperature stays unmet as not measured at those two points, and CI's tt point at 27 C passes.

## The step check at tt

CI's powerup8 deck at tt (commit f73cdbe, 1.3696 V) run again by hand with trtol = 0.5 stopped in the same way at 2.353 us, naming xcore.xqcn35, so CI's figure has not been shown converged in time step. ladder8_dynamic's decks at the three corners gave the same tap error and VCE to every printed digit with trtol = 0.5, and clock8_stopped at tt gave 1.24765 V against 1.24759 V.

## On the second sizing

`make slif8_points` on commit 8f7c840's circuit (the 160 ohm ring and the combiners of 250 ohm with 250 uA tails) ran powerup8 at tt and 85 C to its end, at 1.443 V on xcore.xqtb0, and stopped again at fast and 85 C, with 'timestep too small' at 2.1713 us, where the first cut stopped too (2.171 us), naming the same cascode xcore.xqcn35, with 1.154 V up to the stop. Why the point at tt now passes was not separated by a run: the cells changed, and the stop is in the first AVDD ramp, in the input core, which the new cells did not touch.
