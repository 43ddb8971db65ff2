# Benches left behind by the bias reference in units

powerup at fast ran to its end on the tree with the folders, the edge quads and the VBH reference built from units, but signoff reported its VCE row as not measured, because ngspice stopped the control section with 'vector xslif.xbias.er1 is not available'. The figure that ngspice still printed (1.43729 V) left out every pair after the missing one.

Cause: the VBH reference became four units with the emitters er1_1 to er1_4, and the generated benches (converter_sine, converter_ramp, powerup and clock_stopped) were not regenerated, so their VCE lists still named er1.

Fix: `make netlists` regenerates the four benches. Their VCE lists now hold every unit of the folders, the edge quads and the reference (736 pairs in powerup against 733), and nothing else in them changed. `signoff sim signoff/slif.toml powerup --corner fast` on the regenerated bench then measures vce_max_v as 1.437287 V, within its 1.5 V limit.

ladder_dynamic and stage_headroom list their pairs by hand, and named only xbias.er1 and the two former ladder sinks. They now loop over the four reference units and the 20 sink units, and `signoff sim signoff/slif.toml ladder_dynamic stage_headroom --corner tt` measured vce_max_v as 1.1524 V and 1.0857 V.
