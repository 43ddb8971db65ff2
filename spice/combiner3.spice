* Three-times combiner

* Self-heating is off (selft=0) in every npn: it heats no device by more than about 5 K,
* and with it the whole converter's operating point does not converge.

* The pairs take three folders with polarity (+, -, +), wired as the folder's pairs, so
* the output crosses zero at each of the folders' nine crossings. The loads drive the
* ring and the comparators directly, because a follower's Vbe does not fit above the
* comparator preamp at 2.3 V, so the output sits near AVDD - 0.5 V.
.subckt combiner3 IN0P IN0N IN1P IN1N IN2P IN2N OUTP OUTN VBH AVDD VSS

* pair 0
* Eight Nx=1 units a side. With four, the combiner's 0.53 mV at the input was as large as the
* stage's own offset (fold8_offset); eight bring it near 0.35 mV for 6 % of the bandwidth.
xq0a1 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a2 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a3 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a4 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a5 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a6 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a7 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a8 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0b1 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b2 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b3 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b4 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b5 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b6 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b7 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b8 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
* 250 ohm a side sets a gain near 2.9 on the 1.33k loads: with the 160 ohm ring it brings
* about 6.0 from the input into the comparators, against 4.9 with 300 ohm and the 133 ohm
* ring, which the comparators' share of the DNL needs (doc/slif8-budget.md)
xr0a e0a t0 VSS rppd w=4u l=3.59u
xr0b e0b t0 VSS rppd w=4u l=3.59u
* 250 uA tail on VBH from eight units over one 1.47k, for 0.37 V at 31 uA a unit; with the
* lower degeneration the larger tail keeps each pair linear over the same span
* The tails must match, because at each crossing the two limiting pairs cancel.
xqt0_1 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xqt0_2 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xqt0_3 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xqt0_4 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xqt0_5 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xqt0_6 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xqt0_7 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xqt0_8 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xrt0 et0 VSS VSS rppd w=2u l=11.11u

* pair 1, inverted
xq1a1 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a2 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a3 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a4 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a5 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a6 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a7 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a8 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1b1 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b2 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b3 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b4 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b5 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b6 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b7 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b8 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xr1a e1a t1 VSS rppd w=4u l=3.59u
xr1b e1b t1 VSS rppd w=4u l=3.59u
xqt1_1 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xqt1_2 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xqt1_3 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xqt1_4 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xqt1_5 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xqt1_6 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xqt1_7 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xqt1_8 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xrt1 et1 VSS VSS rppd w=2u l=11.11u

* pair 2
xq2a1 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2a2 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2a3 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2a4 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2a5 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2a6 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2a7 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2a8 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2b1 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xq2b2 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xq2b3 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xq2b4 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xq2b5 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xq2b6 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xq2b7 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xq2b8 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xr2a e2a t2 VSS rppd w=4u l=3.59u
xr2b e2b t2 VSS rppd w=4u l=3.59u
xqt2_1 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xqt2_2 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xqt2_3 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xqt2_4 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xqt2_5 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xqt2_6 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xqt2_7 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xqt2_8 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xrt2 et2 VSS VSS rppd w=2u l=11.11u

* loads, 1.33k: one tail on a load is the +/-0.33 V limit, which keeps each output linear over
* the 25 mV to its neighbour's crossing at the higher gain, and 4 um wide for matching
xrlp AVDD OUTP VSS rppd w=4u l=20.27u
xrln AVDD OUTN VSS rppd w=4u l=20.27u

* estimated wire load
cwp OUTP VSS 30f
cwn OUTN VSS 30f
.ends combiner3
