# Benches that left REFT undriven

When the VCAS divider moved from VSS to REFT, the bias cell gained a REFT port, and four benches that instantiate it had no REFT source: comparator_offset, folder_offset, combiner8_dc and ring_delay. Their REFT net would have hung on xrcasb alone, so no current would flow in the divider and VCAS would sit at AVDD, 0.18 V above the converter's level at tt. The folder cascodes of folder_offset would then have run at the wrong VCE.

Cause: these benches bias their blocks from the bias cell but need no ladder, so they were written with the supplies and IREF alone.

Fix: each of them now drives REFT at 1.6375 V through 2 ohm, as the converter benches do. comparator_offset, folder_offset and combiner8_dc are written by hand and carry the source themselves. ring_delay takes the full supplies of tools/gen_converter_benches.py wherever its bias instance has a REFT pin, so ring8_delay, whose bias8 has none, is unchanged.
