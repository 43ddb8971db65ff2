# SLIF datasheet

SLIF converts a differential IF signal of up to 0.8 V peak-to-peak into a 6-bit offset-binary word at 200 MS/s. The input drives 16 emitter-coupled quad gain stages on a 17-tap rppd ladder, four four-times folders combine them into four folding signals, and a circular resistive ring interpolates those by four into 16 fine signals. Sixteen master-slave npn comparators digitise the fine signals and five more the coarse channel, all on the same rising clock edge, and a SystemVerilog encoder on the 1.2 V supply forms the code.

Every figure below names the run that made it and is from the schematic: no cell is drawn or extracted yet.

## Ports

| port | direction | level |
| --- | --- | --- |
| VINP, VINN | analog in | 0.8 V pp differential full scale around VCM = REFT - 0.1875 V (1.45 V), through the receiver's 50 ohm a side |
| REFT | analog in | 1.6375 V from the receiver's reference buffer, sources the 2 mA ladder current |
| IREF | analog in | 100 uA, a bandgap voltage over an rppd resistor (it tracks 1/rsh); the pin sits near 1.9 V |
| CLKP, CLKN | clock in | 200 MHz, 0.6 V pp differential around 1.6 V, through 50 ohm a side |
| RST_N | in | DVDD CMOS, active low, asserted asynchronously, released on the encoder clock |
| D[5:0], OVR | out | DVDD CMOS, offset binary; D changes on the second rising edge of DCLK after the sampling edge. OVR is high beyond -400 and +400 mV, where D holds 0 or 63 |
| DCLK | out | DVDD CMOS clock, in phase with the sampling clock |
| AVDD | supply | 2.5 V (2.3 to 2.7 V) |
| DVDD | supply | 1.2 V (1.14 to 1.26 V) |
| VSS | ground | one ground for both supplies |

## Performance

Figures are from the schematic: no cell is drawn yet. The ramp, DC and block figures come from the sign-off run (`signoff run signoff/slif.toml`) of commit 7e0556e in a clean clone. The sine figures come from `signoff sim signoff/slif.toml converter_sine --corner tt,slow,fast` on the same cells, with the sine starting at its negative peak, because in that sign-off run the sine at tt, which started at zero, stopped at its operating point. The limits are the specification's; "stops" means that ngspice stopped the run with 'timestep too small' (doc/notes/gear-timestep.md).

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| ENOB, 26.5625 MHz, 128 samples (converter_sine) | 5.3 at tt, 5.0 at every corner | 6.08 | 5.77 | stops at 35 ns |
| SNDR (converter_sine) | | 38.4 dB | 36.5 dB | stops |
| power, AVDD, DVDD, REFT and IREF (converter_sine) | 60 mW at tt | 45.7 mW | 37.9 mW | stops |
| highest npn VCE (converter_sine) | 1.5 V | 1.35 V | 1.39 V | stops |
| missing codes, 0.4 LSB ramp (converter_ramp) | 0 | 0 | 0 | stops at 27.5 ns |
| highest npn VCE (converter_ramp) | 1.5 V | 1.35 V | 1.39 V | stops |
| peak DNL, front-end DC transfer (frontend_dc) | 0.5 LSB | 0.11 LSB | 0.18 LSB | 0.32 LSB |
| peak INL, endpoint (frontend_dc) | 0.6 LSB | 0.21 LSB | 0.28 LSB | 0.46 LSB |
| peak DNL and INL over 20 mismatch samples at tt (frontend_dc) | 0.5 and 0.6 LSB | 0.21 and 0.54 LSB in the 13 samples that ran; 7 stop at the operating point | | |
| gain-stage offset sigma, 30 mismatch samples at tt (gain_offset) | 1.0 mV | 0.68 mV | | |
| ring delay spread at 4 x 97 MHz (ring_delay) | 10 ps (design target) | 13.1 ps | 15.7 ps | 10.9 ps |
| folding signal linearity over 37.5 mV (folder_knee) | 2 % (design target) | 5.8 % | 9.5 % | 3.9 % |
| folding signal knee (folder_knee) | 50 mV (design target) | 63 mV | 60 mV | 66 mV |
| least gain-stage input VCE (stage_headroom) | 0.4 V (design target) | 0.51 V | 0.32 V | 0.70 V |
| dynamic ladder tap error, 97 MHz full scale (ladder_dynamic) | 0.15 LSB (design target) | 0.25 LSB | 0.29 LSB | 0.21 LSB |
| front-end bandwidth (frontend_ac) | 1.2 GHz (design target) | 0.59 GHz | 0.53 GHz | 0.65 GHz |
| coarse lead over the fine path (frontend_ac) | 200 ps (design target) | 227 ps | 243 ps | 213 ps |
| comparator delay after the sampling edge (comparator) | 1.0 ns | 0.67 ns | 0.76 ns | 0.59 ns |

At the slow corner the ladder span is 2 % short (12.26 mV a code, frontend_dc in the sign-off run of 7e0556e, schematic), because the rppd end resistance does not follow the sheet resistance that IREF tracks. The edge codes 1 and 62 carry the largest DNL at fast (0.32 LSB, same run), where the folding signal is softest.

![DNL and INL at tt](dnl_inl.png)

![Output spectrum at tt](spectrum.png)

## Power-up, power-down and the clock

SLIF has no bias of its own, because every current comes from IREF. With AVDD up and IREF absent every sink is off, and the off devices carry up to AVDD, past the 1.5 V that npn13G2 allows from collector to emitter. The receiver must therefore keep to these rules.

| rule | reason |
| --- | --- |
| Switch IREF and REFT on while AVDD is at or below 1.4 V, in either order, and switch them off only after AVDD has fallen to 1.4 V. | Below 1.4 V no npn can see more than 1.5 V. With REFT removed at full AVDD the ladder sinks saturate and pull VBH down. |
| Never hold AVDD above 1.4 V with IREF off. Standby by removing IREF is not allowed. | Every sink is off, and the followers carry AVDD. |
| Below 2.3 V, IREF may fall short of 100 uA for lack of headroom in the receiver's source. | The lines come up with AVDD. |
| Keep REFT at least 0.2 V below AVDD, and CLKP, CLKN, VINP and VINN never above AVDD. | These are the limits that the powerup bench models, and no wider case was run. |
| DVDD may rise and fall at any time. | No npn hangs from DVDD. |
| Whenever AVDD is up, keep CLKP and CLKN each between 1.45 and 1.75 V. The clock may run, stop with both pins at 1.6 V, or park in either phase. | A pin parked at 0 V saturates the clock receiver's tail and starves VBH (review finding R26). |

The powerup bench ramps AVDD, DVDD, IREF and REFT up and down in these orders and takes every npn's VCE at every time point. The clock_stopped bench holds each clock pin at 1.45, 1.6 and 1.75 V in every combination. Their figures are in the Performance table.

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

Every npn13G2 instance has self-heating off (selft=0), because with it the whole converter's operating point does not converge; no device heats by more than about 5 K by hand estimate. An extracted netlist does not keep selft=0, so the drawn input core will bring self-heating back. The gain stages use 48 separate unit instances a transistor, since instances made with m share one mismatch draw. Each design failure met so far is kept under doc/notes/ with its cause and fix.
