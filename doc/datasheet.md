# SLIF datasheet

SLIF converts a differential IF signal of up to 0.8 V peak-to-peak into a 6-bit offset-binary word at 200 MS/s. The input drives 16 emitter-coupled quad gain stages on a 17-tap rppd ladder, four four-times folders combine them into four folding signals, and a circular resistive ring interpolates those by four into 16 fine signals. Sixteen master-slave npn comparators digitise the fine signals and three more the coarse channel, all on the same rising clock edge, and a SystemVerilog encoder on the 1.2 V supply forms the code.

Every figure below names the run that made it and is from the schematic: no cell is drawn or extracted yet.

## Ports

| port | direction | level |
| --- | --- | --- |
| VINP, VINN | analog in | 0.8 V pp differential full scale around VCM = REFT - 0.1875 V (1.45 V), through the receiver's 50 ohm a side |
| REFT | analog in | 1.6375 V from the receiver's reference buffer, sources the 2 mA ladder current |
| IREF | analog in | 100 uA, a bandgap voltage over an rppd resistor (it tracks 1/rsh); the pin sits near 1.9 V |
| CLKP, CLKN | clock in | 200 MHz, 0.6 V pp differential around 1.6 V, through 50 ohm a side |
| RST_N | in | DVDD CMOS, active low, asserted asynchronously, released on the encoder clock |
| D[5:0], OVR | out | DVDD CMOS, offset binary; D changes on the second rising edge of DCLK after the sampling edge |
| DCLK | out | DVDD CMOS clock, in phase with the sampling clock |
| AVDD | supply | 2.5 V (2.3 to 2.7 V) |
| DVDD | supply | 1.2 V (1.14 to 1.26 V) |
| VSS | ground | one ground for both supplies |

## Performance

RESULTS

## Changes from the 1997 converter

The front end follows Compiet's bipolar folding converter ("Design of a low power 100MHz, 8-bit, bipolar, folding Analog-to-Digital Converter", chapters 6 to 8), moved onto npn13G2.

| item | 1997 converter | SLIF | reason |
| --- | --- | --- | --- |
| resolution | 8 bits, 100 MS/s | 6 bits, 200 MS/s | the receiver's IF path needs 5 effective bits at twice the rate |
| folding | 9 (three times three, cascaded) | 4, in one level | 16 gain stages and 16 fine comparators cover 6 bits; a cascaded two-level folder toward 8 bits comes next |
| folder bias | odd folding factor, no dummy | one dummy pair a folder | an even folder needs the dummy to centre its output swing (Compiet, section 7.1) |
| supply | one 3 V supply | 2.5 V analog, 1.2 V logic | SG13G2's CMOS runs at 1.2 V, and the analog stacks need the rest |
| logic | ECL | SystemVerilog encoder in 1.2 V CMOS, level shift in every comparator | the encoder is synthesised and routed with the kit's cells |
| breakdown | not a constraint | no npn above 1.5 V collector to emitter | npn13G2's BVceo; every sink under an AVDD-hung node carries 0.35 V on its emitter resistor or sits under a cascode |
| folder outputs | emitter followers into the ring | the folder's 1.6k loads drive the ring | three stacked Vbe do not fit in 2.3 V at -20 C |

## Design notes

Every npn13G2 instance has self-heating off (selft=0), because with it the whole converter's operating point does not converge; no device heats by more than about 2 K. The gain stages use 48 separate unit instances a transistor, since instances made with m share one mismatch draw. Each design failure met so far is kept under doc/notes/ with its cause and fix.
