* Coarse folding channel

* Self-heating is off (selft=0) in every npn: it heats no device by more than about 5 K,
* and with it the whole converter's operating point does not converge.

* coarse quad, built as a gain stage with four units a transistor
* Its threshold is set by the two taps, so four units (2.6 mV of offset) are enough
* against the encoder's 8 LSB margin.
.subckt coarse_quad VINP VINN TA TB OUTP OUTN VBL VCAS AVDD VSS
xqa1_1 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_2 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_3 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_4 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa2_1 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_2 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_3 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_4 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqb1_1 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_2 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_3 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_4 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb2_1 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_2 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_3 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_4 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xrea1 ea1 tla VSS rppd w=4u l=1.27u
xrea2 ea2 tla VSS rppd w=4u l=1.27u
xreb1 eb1 tlb VSS rppd w=4u l=1.27u
xreb2 eb2 tlb VSS rppd w=4u l=1.27u
xqta tla VBL eta VSS npn13G2 Nx=1 selft=0
xrta eta VSS VSS rppd w=1u l=3.73u
xqtb tlb VBL etb VSS npn13G2 Nx=1 selft=0
xrtb etb VSS VSS rppd w=1u l=3.73u
xqcp OUTP VCAS sp VSS npn13G2 Nx=4 selft=0
xqcn OUTN VCAS sn VSS npn13G2 Nx=4 selft=0
xrlp gt OUTP VSS rppd w=3u l=19.7u
xrln gt OUTN VSS rppd w=3u l=19.7u
xrcm AVDD gt VSS rppd w=4u l=16.45u
* keep-alive, 108k of rhigh from each collector node to VSS, about 14 uA at 2.7 V
* Beyond the quad's threshold both units on a collector node are off. Without a path the
* node floated, and only the simulator's node shunt set its level: at fast a 100 ps step
* from twice full scale held at DC took this quad's off tap unit to 1.53 V with the shunt
* at 1e13 (doc/notes/coarse-quad-keep-alive.md). The resistors hold each cascode on, as
* in the gain stages.
xrkp sp VSS VSS rhigh w=0.5u l=36u
xrkn sn VSS VSS rhigh w=0.5u l=36u
cwsp sp VSS 5f
cwsn sn VSS 5f
cwop OUTP VSS 15f
cwon OUTN VSS 15f
.ends coarse_quad

* edge quad, a coarse quad with 24 units a transistor
* OVR is judged 10 mV either side of +/-400 mV, and the span's own spread takes most of
* that, so the quad's offset must stay near 1 mV sigma. Tails and loads are the coarse quad's.
.subckt coarse_edge_quad VINP VINN TA TB OUTP OUTN VBL VCAS AVDD VSS
xqa1_1 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_2 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_3 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_4 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_5 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_6 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_7 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_8 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_9 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_10 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_11 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_12 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_13 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_14 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_15 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_16 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_17 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_18 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_19 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_20 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_21 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_22 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_23 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa1_24 sn VINP ea1 VSS npn13G2 Nx=1 selft=0
xqa2_1 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_2 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_3 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_4 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_5 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_6 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_7 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_8 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_9 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_10 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_11 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_12 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_13 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_14 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_15 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_16 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_17 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_18 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_19 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_20 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_21 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_22 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_23 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqa2_24 sp TA ea2 VSS npn13G2 Nx=1 selft=0
xqb1_1 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_2 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_3 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_4 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_5 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_6 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_7 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_8 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_9 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_10 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_11 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_12 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_13 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_14 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_15 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_16 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_17 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_18 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_19 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_20 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_21 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_22 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_23 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb1_24 sp VINN eb1 VSS npn13G2 Nx=1 selft=0
xqb2_1 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_2 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_3 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_4 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_5 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_6 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_7 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_8 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_9 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_10 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_11 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_12 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_13 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_14 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_15 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_16 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_17 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_18 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_19 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_20 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_21 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_22 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_23 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xqb2_24 sn TB eb2 VSS npn13G2 Nx=1 selft=0
xrea1 ea1 tla VSS rppd w=4u l=1.27u
xrea2 ea2 tla VSS rppd w=4u l=1.27u
xreb1 eb1 tlb VSS rppd w=4u l=1.27u
xreb2 eb2 tlb VSS rppd w=4u l=1.27u
xqta tla VBL eta VSS npn13G2 Nx=1 selft=0
xrta eta VSS VSS rppd w=1u l=3.73u
xqtb tlb VBL etb VSS npn13G2 Nx=1 selft=0
xrtb etb VSS VSS rppd w=1u l=3.73u
xqcp OUTP VCAS sp VSS npn13G2 Nx=4 selft=0
xqcn OUTN VCAS sn VSS npn13G2 Nx=4 selft=0
xrlp gt OUTP VSS rppd w=3u l=19.7u
xrln gt OUTN VSS rppd w=3u l=19.7u
xrcm AVDD gt VSS rppd w=4u l=16.45u
* keep-alive bleeders, about 30 uA a side
* When both units on a collector node are off, its cascode stops and the node floats up toward
* VCAS. At the next crossing the input discharges it before the cascode conducts again, so the
* load current dips, the outputs rise by 0.09 V at fast and take the overrange comparators'
* preamp tails to 1.51 V. The bleeders hold every cascode on.
* 15 uA a side left the high and low overrange comparators' preamp tails at 1.512 V after
* a 100 ps step from twice full scale at fast, and 30 uA takes them to 1.466 V
* (doc/notes/vce-hard-overloads.md).
xrbp sp VSS VSS rhigh w=1u l=40u
xrbn sn VSS VSS rhigh w=1u l=40u
cwsp sp VSS 10f
cwsn sn VSS 10f
cwop OUTP VSS 15f
cwon OUTN VSS 15f
.ends coarse_edge_quad

* one-fold stage
* A folder pair alone, so the coarse bits see the fine path's knee.
* 3.2k of common-mode drop puts its output at the ring's level, AVDD - 0.5 V.
.subckt coarse_fold INP INN OUTP OUTN VBH AVDD VSS
xqa1 OUTN INP ea VSS npn13G2 Nx=1 selft=0
xqa2 OUTN INP ea VSS npn13G2 Nx=1 selft=0
xqb1 OUTP INN eb VSS npn13G2 Nx=1 selft=0
xqb2 OUTP INN eb VSS npn13G2 Nx=1 selft=0
xra ea t VSS rppd w=2u l=2.81u
xrb eb t VSS rppd w=2u l=2.81u
xqt t VBH et VSS npn13G2 Nx=1 selft=0
xrt et VSS VSS rppd w=1u l=10.5u
xrlp ct OUTP VSS rppd w=2u l=12.04u
xrln ct OUTN VSS rppd w=2u l=12.04u
xrcm AVDD ct VSS rppd w=2u l=24.35u
* 0.29 pF on each 1.6k load delays the coarse bits to the fine path, whose gain stages,
* folders and ring lag them by about 0.4 ns without it.
xcdp OUTP VSS cap_cmim w=14u l=14u
xcdn OUTN VSS cap_cmim w=14u l=14u
cwp OUTP VSS 20f
cwn OUTN VSS 20f
.ends coarse_fold

* two-fold window stage
* Pair 0 on the -300 mV quad steers toward OUTN, pair 1 on the +300 mV quad toward OUTP,
* and the dummy adds one tail to OUTP, so OUTP - OUTN is positive only between them.
* 533 ohm of common-mode drop brings the output to AVDD - 0.5 V.
.subckt coarse_window IN0P IN0N IN1P IN1N OUTP OUTN VCAS VBH AVDD VSS
xq0a1 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a2 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0b1 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b2 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq1a1 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a2 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1b1 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b2 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xr0a e0a t0 VSS rppd w=2u l=2.81u
xr0b e0b t0 VSS rppd w=2u l=2.81u
xqt0 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xrt0 et0 VSS VSS rppd w=1u l=10.5u
xr1a e1a t1 VSS rppd w=2u l=2.81u
xr1b e1b t1 VSS rppd w=2u l=2.81u
xqt1 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xrt1 et1 VSS VSS rppd w=1u l=10.5u
xqd1 OUTP VCAS ed VSS npn13G2 Nx=1 selft=0
xqd2 OUTN ed ed VSS npn13G2 Nx=1 selft=0
xqtd ed VBH etd VSS npn13G2 Nx=1 selft=0
xrtd etd VSS VSS rppd w=1u l=10.5u
xrlp ct OUTP VSS rppd w=2u l=12.04u
xrln ct OUTN VSS rppd w=2u l=12.04u
xrcm AVDD ct VSS rppd w=4u l=7.93u
* delayed as the one-fold stages are
xcdp OUTP VSS cap_cmim w=14u l=14u
xcdn OUTN VSS cap_cmim w=14u l=14u
cwp OUTP VSS 20f
cwn OUTN VSS 20f
.ends coarse_window

* coarse channel
* Quads on taps (10, 6), (6, 10), (14, 2) and (2, 14) give -100, +100, -300 and +300 mV.
* C24 and C40 are one-fold stages on the +/-100 mV quads, W the window between +/-300 mV.
* The quads on the ladder's ends, (16, 0) and (0, 16), switch at -400 and +400 mV and drive
* their comparators directly, because beyond about 440 mV every folder limits and the fine
* code no longer tells the side.
.subckt coarse VINP VINN REFT LT2 LT6 LT10 LT14 LT16 C24P C24N C40P C40N WP WN LOP LON HIP HIN VBL VBH VCAS AVDD VSS
xq24 VINP VINN LT10 LT6 q24p q24n VBL VCAS AVDD VSS coarse_quad
xq40 VINP VINN LT6 LT10 q40p q40n VBL VCAS AVDD VSS coarse_quad
xqlo VINP VINN LT14 LT2 qlop qlon VBL VCAS AVDD VSS coarse_quad
xqhi VINP VINN LT2 LT14 qhip qhin VBL VCAS AVDD VSS coarse_quad

* overrange quads
xqbot VINP VINN LT16 REFT LOP LON VBL VCAS AVDD VSS coarse_edge_quad
xqtop VINP VINN REFT LT16 HIP HIN VBL VCAS AVDD VSS coarse_edge_quad

xf24 q24p q24n C24P C24N VBH AVDD VSS coarse_fold
xf40 q40p q40n C40P C40N VBH AVDD VSS coarse_fold
xfw qlop qlon qhip qhin WP WN VCAS VBH AVDD VSS coarse_window
.ends coarse
