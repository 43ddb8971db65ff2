# SLIF over its operating range

SLIF's three corners pair slow silicon with 2.3 V and -20 C and fast silicon with 2.7 V and 85 C, where the ladder's process and temperature laws cancel to within 1 % (doc/notes/span-temperature.md). The specification's range also holds slow silicon at 2.3 V and 85 C and fast silicon at 2.7 V and -20 C, where the two laws add. This note records the rows that run there, the overload recovery and the gain stages' cascode floor.

## Overload recovery

converter_recovery holds -0.8 V, twice full scale, at DC from the operating point past the first valid word, and then steps with a 100 ps edge to the middle of code 47 (+193.75 mV). The edge ends 0.9 ns before the sampling edge at 37.5 ns. The post script counts the sampling edges after the step, from the first one, until D equals the word of the eleventh edge and keeps it, so 1 would mean that the first edge after the step already reads the settled code. Its test (tests/test_post_converter.py) writes a record whose first two words after the step are wrong and reads 3.

Copies of converter_square's run folders from the CI run of commit c80c041 with this deck in place of converter_square's and the folder tails at Nx=8, each run by ngspice -b on one thread:

| corner | words before the step | words after the step | recovery_edges | highest VCE |
| --- | --- | --- | --- | --- |
| tt | 0 with OVR high, twice | 32, then 47 | 2 | 1.2317 V, xcmplo.xqp1_1 |
| slow | 0 with OVR high, twice | 31, then 47 | 2 | 1.3232 V, xcmp8.xqp1_1 |
| fast | 0 with OVR high, twice | 35, then 47 | 2 | 1.4177 V, xfc.xqt3_1 |

The first edge after the step, 0.9 ns after the input has settled, reads a code between the two inputs, and from the next one, 5.9 ns after the step, every word is the settled code. The deck holds converter_square's 10 Gohm node shunt; with it at 1e13 the same copy at fast read 1.41771 V on the same device, 0.002 mV from the figure with 1e10, and the same words.
