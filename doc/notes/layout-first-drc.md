# First DRC run of the input-core layout

The first GDS of the input core gave four kinds of DRC error in the kit's KLayout deck.

| rule | count | cause | fix |
| --- | --- | --- | --- |
| pSD.b (0.31 um) | 6,954 | gaps of 0.09 to 0.14 um between the units' pSD and the substrate strips between rows | pSD bands close the gaps (see the note on the implant fill) |
| M2.d, M3.d (0.144 um2) | 529 and 128 | the middle pads of single via stacks (0.29 um by 0.2 um) carry no wire | the script widens every middle pad of a one-row stack to 1.0 um by 0.2 um |
| M1.e (0.22 um) | 256 | the dummies' tie bar ran 0.2 um from the emitter's Metal1 over more than 1 um | the bar moved 0.05 um outward, still inside the collector and base pins |

After these fixes the deck finds no violation.
