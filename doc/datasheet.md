# SLIF datasheet

SLIF converts a differential IF signal of up to 0.8 V peak-to-peak into a 6-bit offset-binary word at 200 MS/s. The input drives 16 emitter-coupled quad gain stages on a 17-tap rppd ladder, four four-times folders combine them into four folding signals, and a circular resistive ring interpolates those by four into 16 fine signals. Sixteen master-slave npn comparators digitise the fine signals and five more the coarse channel, all on the same rising clock edge, and a SystemVerilog encoder on the 1.2 V supply forms the code.

Every figure below names the run that made it. Every bench that holds the input core simulates its extracted layout; the other cells are simulated on their schematics.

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

Every figure below is from the whole `.ci/run` of commit 84bd62d on a clean clone, one `signoff run` a configuration, each bench once a corner and the mismatch samples at tt, unless a row names another run. Every bench that uses the input core simulates the drawn core's extraction (`signoff extract`, Magic, wiring capacitance only) with self-heating on: frontend_dc and gain_offset unit by unit, and every other bench with its parallel units merged, which gives the same codes (README, Run time). The other cells are schematics with estimated wire loads. The model's figures are the real-number model's, fitted at each corner to block simulations of the same netlists (doc/model.md). Every limit is the specification's, and rows marked "design target" are the project's own.

| figure | netlist | limit | tt | slow | fast |
| --- | --- | --- | --- | --- | --- |
| ENOB, 26.5625 MHz, 128 samples (converter_sine) | extracted core | 5.3 at tt, 5.0 at every corner | 5.66 | 5.79 | 5.88 |
| SNDR (converter_sine) | extracted core | | 35.82 dB | 36.63 dB | 37.15 dB |
| power, AVDD, DVDD, REFT and IREF (converter_sine) | extracted core | 60 mW at tt | 48.6 mW | 40.2 mW | 58.8 mW |
| highest npn VCE (converter_sine) | extracted core | 1.5 V | 1.40 V | 1.45 V | 1.44 V |
| missing codes, 0.5 LSB ramp (converter_ramp) | extracted core | 0 | 0 | 0 | 0 |
| highest npn VCE (converter_ramp) | extracted core | 1.5 V | 1.40 V | 1.45 V | 1.43 V |
| SNDR, 97.02 MHz, 4096 samples (model) | model | 32 dB at every corner | 33.44 dB | 32.02 dB | 34.79 dB |
| ENOB, 99.95 MHz, 4096 samples (model) | model | 5.6 (stretch) | 5.23, missed | 5.00, missed | 5.47, missed |
| model transition levels against the levels at the masters (model) | model against extracted core | 0.2 LSB at tt | 0.061 LSB | | |
| peak DNL, levels at the comparators (frontend_dc) | extracted core | 0.5 LSB | 0.11 LSB | 0.18 LSB | 0.31 LSB |
| peak INL, endpoint (frontend_dc) | extracted core | 0.6 LSB | 0.20 LSB | 0.29 LSB | 0.45 LSB |
| peak DNL over 20 mismatch samples (frontend_dc) | extracted core | 0.5 LSB | 0.46 LSB (sample 8) | | |
| peak INL over 20 mismatch samples (frontend_dc) | extracted core | 0.6 LSB | 0.625 LSB in sample 19, missed; 0.31 to 0.56 in the other 19 | | |
| D and OVR wrong at eight points beyond full scale (frontend_dc) | extracted core | 0 | 0, and 0 in each of 20 samples | 0 | 0 |
| gain-stage offset sigma, 30 mismatch samples (gain_offset) | extracted core | 1.0 mV | 0.89 mV | | |
| bias loop phase margin, least of VBH and VBL (bias_loop) | extracted core | 45 deg | 76.5 deg | 79.3 deg | 73.4 deg |
| highest npn VCE at power-up and power-down (powerup) | extracted core | 1.5 V | 1.37 V | 1.44 V | 1.43 V |
| highest npn VCE with the clock stopped or parked (clock_stopped) | extracted core | 1.5 V (own row) | 1.44 V | 1.50 V (1.498) | stops at 120 ns, 44 ps after both pins reach 1.75 V |
| comparator delay after the sampling edge (comparator) | schematic | 1.0 ns | 0.64 ns | 0.72 ns | 0.59 ns |
| highest npn VCE of the clock buffer, -20 and 85 C (clock_buffer) | schematic | 1.5 V (own row) | 1.45 V | 1.46 V | 1.45 V |
| least gain-stage input VCE, -20 and 85 C (stage_headroom) | extracted core | 0.4 V (design target) | 0.50 V | 0.31 V | 0.68 V |
| ring delay spread at 4 x 97 MHz (ring_delay) | schematic | 10 ps (design target) | 34.0 ps | 42.9 ps | 26.6 ps |
| folding signal linearity over 37.5 mV (folder_knee) | extracted core | 2 % (design target) | 5.7 % | 9.5 % | 4.0 % |
| folding signal knee (folder_knee) | extracted core | 50 mV (design target) | 63 mV | 60 mV | 66 mV |
| dynamic ladder tap error, 97 MHz full scale (ladder_dynamic) | extracted core | 0.15 LSB (design target) | 0.28 LSB | 0.32 LSB | 0.24 LSB |
| front-end bandwidth (frontend_ac) | extracted core | 1.2 GHz (design target) | 0.47 GHz | 0.42 GHz | 0.53 GHz |
| coarse lead over the fine path (frontend_ac) | extracted core | 200 ps (design target) | 289 ps | 316 ps | 268 ps |

On the extracted core the gain-stage offset sigma over the 30 samples is 0.89 mV, against 0.55 mV on the schematic core (commit a1d37bf). The extracted netlist lists its devices in another order, so each seed draws other values. A scratch run of the kit's mismatch model on 100 single npn13G2 devices at 1.2 uA, the gain stage's current a unit, gives 2.6 mV of Vbe sigma a device, so a 48-unit transistor has 0.38 mV and the four transistors that meet at a crossing 0.75 mV, with about 0.1 mV more from the emitter resistors. A sigma over 30 samples has a standard error of about 13 %, so the extracted figure lies 1.3 standard errors above that estimate and the schematic one 2.1 below it. The draws alone can account for the difference, but no run has isolated it.

The comparators' four-unit preamps halve their offsets in the DC rows but load the ring taps four times as much, which is where the larger ring delay spread, the lower bandwidth and the larger coarse lead come from. The model puts the cost of the ring's tap delay spread at about 1 dB of SNDR at 97 MHz at tt, and that of the front end's bandwidth at about 0.75 dB, because every fine signal is delayed alike (doc/model.md).

At the slow corner the ladder span is 2 % short (12.26 mV a code, frontend_dc in the sign-off run of 7e0556e, schematic), because the rppd end resistance does not follow the sheet resistance that IREF tracks. The edge codes 1 and 62 carry the largest DNL at fast (0.32 LSB, same run), where the folding signal is softest.

The full scale is not trimmed. Over the 20 mismatch samples at tt the span moves by 0.87 % sigma (12.38 to 12.77 mV a code, frontend_dc on the extracted core in a clone of commit bfd0711), mostly from the single VBH reference device and the two ladder sinks. The OVR thresholds sit on the ladder's ends and follow the span, from -409.1 to -394.0 mV and from +393.8 to +409.1 mV over the same samples, so in every sample OVR was high at +/-410 mV and low at +/-390 mV. With about 4 mV of threshold sigma those two points lie only about 2.5 sigma from the nominal thresholds, so plan for OVR to change state anywhere between +/-390 and +/-410 mV.

![DNL and INL at tt](dnl_inl.png)

![Output spectrum at tt](spectrum.png)

The two plots are from the first cut (commit 7e0556e, schematic) and have not been redrawn.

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

The powerup bench ramps AVDD, DVDD, IREF and REFT up and down in these orders and takes every npn's VCE at every time point. The clock_stopped bench holds each clock pin at 1.45, 1.6 and 1.75 V in every combination, one after another in a transient. Their figures are in the Performance table. At the fast corner the clock_stopped run stops as both pins reach 1.75 V, so a clock parked with both pins high is not covered there; at tt and slow every state holds VBH to within 0.001 mV.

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

Self-heating is on in the input core, in its schematic and in the extracted netlist that every bench simulates (an input unit heats by about 15 mK, a tail or cascode by under 1 K). Every other npn13G2 instance has self-heating off (selft=0): no such device heats by more than about 5 K by hand estimate, and that effect has not been simulated in the converter. The gain stages use 48 separate unit instances a transistor, since instances made with m share one mismatch draw. Each design failure met so far is kept under doc/notes/ with its cause and fix.
