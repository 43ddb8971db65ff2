# Folder tails' VCE margin at the common mode's lower end

## Failure

With the input common mode 50 mV under its nominal level, the hard overloads at 2.7 V and 85 C took a folder pair's tail to 1.4787 V (xfd.xqt3_1, the rising step of converter_square) and 1.4778 V (xfa.xqt0_1, the falling step of converter_step), on the cells with the coarse quads' keep-alive (doc/notes/coarse-quad-keep-alive.md). That meets the specification's 1.5 V, but with 21 mV to spare, under the project's 30 mV margin target. The tail's collector is the pairs' common emitter node, which follows the gain-stage outputs up by as much as 0.1 V while a stage's floating collector node is discharged (doc/notes/vce-beyond-full-scale.md), so the tail's VCE is the stage outputs' level less a Vbe and the tail's emitter.

## Attempts

Each attempt ran on copies of the run folders of converter_square and converter_step at fast from the CI run of commit c80c041 (extracted core), with the input common mode 50 mV down as the _common_mode rows set it, the folder edited in the copy's cells.spice, and ngspice -b on one thread. D and OVR were judged by the decks' own post script.

| attempt | change | rising step | square wave | falling step | sines near Nyquist | D and OVR |
| --- | --- | --- | --- | --- | --- | --- |
| before | Nx=4 tails, 490 um rsil | 1.4787 V, xfd.xqt3_1 | 1.4787 V, xfa.xqt0_1 | 1.4778 V, xfa.xqt0_1 | | right |
| 1 (earlier, commit e8bb6d3) | 600 ohm rppd between the pairs' common node and the tails | | | | | operating points of folder_offset and clock_stopped lost (doc/notes/folder-tail-series-resistor.md) |
| 2 | 400 ohm rppd between the pairs' common node and the tails, 50 mV at 125 uA | 1.4599 V, xcmphi.xqp3 | 1.4613 V, xcmplo.xqp3 | 1.4596 V, xcmplo.xqp3 | 1.4358 V, xbias.xqf2 | right |
| 3 | Nx=8 tail units, rsil 511.5 um for the same current | 1.4579 V, xcmphi.xqp3 | 1.4593 V, xcmplo.xqp3 | 1.4581 V, xcmplo.xqp3 | 1.4408 V, xbias.xqf2 | right |

Attempts 2 and 3 both leave the folder tails under the overrange comparators' preamp tails, which set the highest VCE at the nominal common mode too. Attempt 2 adds a node between each resistor and its tail units that no junction holds while the tails are off, the node that broke attempt 1's operating points, and 20 resistor instances, which would draw CI's fixed-seed mismatch set anew, so attempt 3 went to CI first.

Attempt 3 lost an operating point there. In the whole `.ci/run` of commit 9c508e0 (Nx=8 tails, clean clone, Intel Xeon machine), converter_square at slow and 85 C failed by every stepping method, ngspice naming xbias.xqr1d, and its rows could give no figure; the run was stopped at 86 minutes. In copies of that run folder with the transient cut to 2 ps (ngspice -b), the operating point converged with Nx=4 tails once the coarse quads' collector nodes started a Vbe under VCAS, and failed with Nx=8 tails with those starting levels and without them. Until then the run's other points had converged: CI's 20 mismatch samples at tt (peak INL 0.571 LSB at worst, sample 20, against 0.573 on Nx=4) and converter_sine, converter_ramp and converter_overload at every corner (ENOB 5.966, 5.801 and 5.706 bits).

## Result

No attempt is kept. The folder tails are Nx=4 units on 490 um of rsil as before, and with the common mode 50 mV down the hard overloads keep 21 mV of margin at 2.7 V and 85 C, under the project's 30 mV target and within the specification's 1.5 V, so the rows stay met and the datasheet states that margin. A fourth attempt would have to hold every operating point of the hard-overload decks at slow and 85 C as well: Nx=8 with its own starting levels for the folder pairs' common nodes, or attempt 2's resistors with one for the node they add.
