# Input-core npn units lost by the extractor

The first input-core layout passed DRC, but Magic extracted only the two ladder sinks as npn13G2 and warned "No matching extraction type for device" about 3,392 times, once for every other npn.

Cause: the substrate strips between the unit rows left pSD gaps of 0.09 to 0.14 um (pSD.b), and the first fix was one solid pSD rectangle over each stage's array and tails. The npn13G2 PCell leaves a hole in its pSD over the collector, and the rectangle filled it, so the collector region read as p+ and Magic no longer saw a transistor there.

Fix: the fill is now a band 1.05 um high between each row and the next, which closes the gap to the strip but overlaps only the units' outer ring. DRC stays clean and LVS matches all 3,138 schematic npn.
