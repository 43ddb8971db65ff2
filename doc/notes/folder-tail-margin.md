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

Attempts 2 and 3 both leave the folder tails under the overrange comparators' preamp tails, which set the highest VCE at the nominal common mode too. Attempt 2 adds a node between each resistor and its tail units that no junction holds while the tails are off, which is the node that broke attempt 1's operating points, and 20 resistor instances, which would draw CI's fixed-seed mismatch set anew. Attempt 3 adds neither, so it was kept.

## Fix

Every folder tail unit is Nx=8 in place of Nx=4, and each tail's rsil is 511.5 um in place of 490 um. At a quarter of the current density the units' emitters sit 18.6 mV higher at 27 C (0.4380 V against 0.4194 V on VBH's 1.1393 V, stage_headroom's deck at tt, operating point alone), and the longer rsil keeps the tail current within 0.05 % of its value. The tail's VCE falls by that much at every instant, and its least VCE in the range at slow, 0.66 V in CI, has room for it. The kit's npn13G2 mismatch model draws one area factor an instance whatever its Nx, so the tails' matching and the fixed-seed draws stay as they were.
