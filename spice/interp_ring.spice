* Circular interpolation ring

.subckt interp_ring FA_P FB_P FC_P FD_P FA_N FB_N FC_N FD_N T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS

* ring segments, four between neighbouring drivers
* 800 ohm a segment keeps the ring's own RC delay near 50 ps. Four segments (3.2k) against
* the 1.6k folder load still leave the drivers close enough to voltage sources.
* The segments are 1 um wide because their parasitic capacitance sets the delay.
xseg0 FA_P r1 VSS rppd w=1u l=2.81u
xseg1 r1 T2 VSS rppd w=1u l=2.81u
xseg2 T2 r3 VSS rppd w=1u l=2.81u
xseg3 r3 FB_P VSS rppd w=1u l=2.81u
xseg4 FB_P r5 VSS rppd w=1u l=2.81u
xseg5 r5 T6 VSS rppd w=1u l=2.81u
xseg6 T6 r7 VSS rppd w=1u l=2.81u
xseg7 r7 FC_P VSS rppd w=1u l=2.81u
xseg8 FC_P r9 VSS rppd w=1u l=2.81u
xseg9 r9 T10 VSS rppd w=1u l=2.81u
xseg10 T10 r11 VSS rppd w=1u l=2.81u
xseg11 r11 FD_P VSS rppd w=1u l=2.81u
xseg12 FD_P r13 VSS rppd w=1u l=2.81u
xseg13 r13 T14 VSS rppd w=1u l=2.81u
xseg14 T14 r15 VSS rppd w=1u l=2.81u
xseg15 r15 FA_N VSS rppd w=1u l=2.81u
xseg16 FA_N r17 VSS rppd w=1u l=2.81u
xseg17 r17 T18 VSS rppd w=1u l=2.81u
xseg18 T18 r19 VSS rppd w=1u l=2.81u
xseg19 r19 FB_N VSS rppd w=1u l=2.81u
xseg20 FB_N r21 VSS rppd w=1u l=2.81u
xseg21 r21 T22 VSS rppd w=1u l=2.81u
xseg22 T22 r23 VSS rppd w=1u l=2.81u
xseg23 r23 FC_N VSS rppd w=1u l=2.81u
xseg24 FC_N r25 VSS rppd w=1u l=2.81u
xseg25 r25 T26 VSS rppd w=1u l=2.81u
xseg26 T26 r27 VSS rppd w=1u l=2.81u
xseg27 r27 FD_N VSS rppd w=1u l=2.81u
xseg28 FD_N r29 VSS rppd w=1u l=2.81u
xseg29 r29 T30 VSS rppd w=1u l=2.81u
xseg30 T30 r31 VSS rppd w=1u l=2.81u
xseg31 r31 FA_P VSS rppd w=1u l=2.81u

* delay-equalising series resistors
* Fitted to the taps' delays into their comparators (ring_delay at tt), not to their
* source resistance, because each comparator's current also flows through the segments
* a tap shares with its neighbours. 1.69k at p = 0, 465 ohm at p = 1 and 3, none at p = 2.
xser0 FA_P T0 VSS rppd w=2u l=12.76u
xser1 r1 T1 VSS rppd w=2u l=3.31u
xser3 r3 T3 VSS rppd w=2u l=3.31u
xser4 FB_P T4 VSS rppd w=2u l=12.76u
xser5 r5 T5 VSS rppd w=2u l=3.31u
xser7 r7 T7 VSS rppd w=2u l=3.31u
xser8 FC_P T8 VSS rppd w=2u l=12.76u
xser9 r9 T9 VSS rppd w=2u l=3.31u
xser11 r11 T11 VSS rppd w=2u l=3.31u
xser12 FD_P T12 VSS rppd w=2u l=12.76u
xser13 r13 T13 VSS rppd w=2u l=3.31u
xser15 r15 T15 VSS rppd w=2u l=3.31u
xser16 FA_N T16 VSS rppd w=2u l=12.76u
xser17 r17 T17 VSS rppd w=2u l=3.31u
xser19 r19 T19 VSS rppd w=2u l=3.31u
xser20 FB_N T20 VSS rppd w=2u l=12.76u
xser21 r21 T21 VSS rppd w=2u l=3.31u
xser23 r23 T23 VSS rppd w=2u l=3.31u
xser24 FC_N T24 VSS rppd w=2u l=12.76u
xser25 r25 T25 VSS rppd w=2u l=3.31u
xser27 r27 T27 VSS rppd w=2u l=3.31u
xser28 FD_N T28 VSS rppd w=2u l=12.76u
xser29 r29 T29 VSS rppd w=2u l=3.31u
xser31 r31 T31 VSS rppd w=2u l=3.31u

* estimated wire load
cw0 FA_P VSS 3f
cw1 r1 VSS 3f
cw2 T2 VSS 3f
cw3 r3 VSS 3f
cw4 FB_P VSS 3f
cw5 r5 VSS 3f
cw6 T6 VSS 3f
cw7 r7 VSS 3f
cw8 FC_P VSS 3f
cw9 r9 VSS 3f
cw10 T10 VSS 3f
cw11 r11 VSS 3f
cw12 FD_P VSS 3f
cw13 r13 VSS 3f
cw14 T14 VSS 3f
cw15 r15 VSS 3f
cw16 FA_N VSS 3f
cw17 r17 VSS 3f
cw18 T18 VSS 3f
cw19 r19 VSS 3f
cw20 FB_N VSS 3f
cw21 r21 VSS 3f
cw22 T22 VSS 3f
cw23 r23 VSS 3f
cw24 FC_N VSS 3f
cw25 r25 VSS 3f
cw26 T26 VSS 3f
cw27 r27 VSS 3f
cw28 FD_N VSS 3f
cw29 r29 VSS 3f
cw30 T30 VSS 3f
cw31 r31 VSS 3f
.ends interp_ring
