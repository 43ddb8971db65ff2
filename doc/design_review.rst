Design review
=============

The plan was reviewed before design work by three passes that had no part in it, each hunting one kind of fault (ordinary operation, limits and mode changes, the budgets) by hand calculation, without circuit simulation. The table keeps each finding with its failing case, the fix, and the test or run that now covers it. R13 was found while the front end was designed, and it changes the plan. It has not yet been through an independent review pass.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Comparator 15 on the tap three quarters from FD+ to FA- switches at transitions 17, 33, 49 and 1, so every code reads one low and code 63 never appears.
     - major
     - Comparator j switches at transitions j + 1, j + 17, j + 33 and j + 49. Comparator 0 reads the complement of fine signal 15, and f4 is comparator 15.
     - frontend_dc prints the decoded code at the middle of codes 0, 1, 15, 16, 31, 32, 47, 48, 62 and 63 and decode_errors; converter_ramp prints missing_codes. The encoder's self-checking bench is not built yet.
   * - R2
     - Transitions 1 and 63 interpolate toward crossings that no stage makes, and a nearly square fold moves the p = 1 and 3 taps by 0.6 to 0.7 LSB.
     - major
     - The gain stage (11.5 mV of degeneration on a 0.4 V saturated swing) and the folder pair (50 mV of degeneration) together set a knee that the DC transfer shows. The systematic DNL is 0.11 LSB at tt without mismatch.
     - frontend_dc at every corner prints dnl_code1_lsb and dnl_code62_lsb; folder_knee prints the folder gain, the linearity error over 37.5 mV and the knee.
   * - R3
     - At 2.7 V and 85 C the folder tails and sinks see 1.57 to 1.71 V of VCE, and at 2.3 V and -20 C the comparator preamp tails are starved.
     - blocker
     - Every sink under an AVDD-hung node sits on VBH with 0.35 V on its emitter resistor. The followers after the folders are removed (R13).
     - stage_headroom at slow and fast; vce_sine and vce_ramp at every corner.
   * - R4
     - CML clock levels hung from AVDD give the receiver's tail 1.87 V of VCE at fast.
     - major
     - CLKP and CLKN arrive around 1.6 V, independent of AVDD.
     - the clock buffer's bench at fast prints vce_max_v; vce_sine.
   * - R5
     - With a 2.0 V cascode base the input VCE is 0.23 to 0.26 V at the top of the input range.
     - minor
     - The cascode base VCAS sits 0.25 V below AVDD (2.05 V at slow), so the input VCE stays about 0.3 V at the top of the range at slow. This is below the 0.4 V aim, and stage_headroom prints it.
     - stage_headroom at slow and fast prints input_vce_min_v over the range and 10 % over range.
   * - R6
     - The encoder had no reset, so D and OVR stay unknown in Icarus until a word has passed the pipeline.
     - major
     - RST_N resets every register asynchronously and is released through a two-flop synchroniser.
     - the converter benches drive RST_N. The encoder_reset test is not built yet.
   * - R7
     - A whole-converter run exceeds the default 30-minute limit, and a 128-sample ramp steps 0.52 LSB and can skip a code.
     - major
     - The sine and ramp benches set minutes = 90, their rows come first in the limits file, and the ramp steps 0.4 LSB over 169 samples.
     - CI prints its own time; converter_ramp's bench states its step.
   * - R8
     - The bandwidth budget left out the cascode emitter node and the source against the input bases, so the chain is near 0.8 GHz at slow.
     - major
     - Every pole from VINP to the comparator is budgeted at the slow corner.
     - frontend_ac at tt and slow prints the bandwidth and the coarse-to-fine delay difference. The model is not built yet.
   * - R9
     - The model had no bandwidths, so its 97 MHz figure would be the static SNDR.
     - major
     - The model takes each block's pole and delay from AC or step benches.
     - not covered yet: the model and its planted circuit fault are not built.
   * - R10
     - The tap-side base-emitter capacitance carries the input slope into the ladder taps, about 18 mV at 97 MHz through 25 ohm segments.
     - major
     - 2 mA ladder of 12.5 ohm segments, with 0.6 to 2.0 pF of MIM decoupling on every tap, largest at the sink's end.
     - ladder_dynamic at 97 MHz full scale prints tap_error_lsb.
   * - R11
     - With N = 40 the 30-sample offset estimate exceeds 1.0 mV with a chance of about 14 %.
     - major
     - N = 48 separate instances a transistor, loads of 59 um2 for 0.14 mV.
     - gain_offset with 30 fixed-seed samples.
   * - R12
     - A 25 MHz sine of 128 samples has 16 cycles and repeats 8 samples.
     - minor
     - 17 cycles in 128 samples (26.5625 MHz).
     - converter_sine derives the frequency from samples, cycles and fs.
   * - R13
     - With followers after the folders, the comparator preamp's emitters sit two Vbe below the folder collectors, 0.1 to 0.2 V at 2.3 V and -20 C.
     - blocker
     - The folder loads drive the ring directly. The ring has 800 ohm segments against the 1.6k source, and its series resistors equalise the taps to 1.37k.
     - ring_delay prints every tap's source resistance and the delay spread; vce_sine; the comparator bench at slow.
