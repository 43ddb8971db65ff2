* Three-times folder

* Self-heating is off (selft=0) in every npn: it heats no device by more than about 5 K,
* and with it the whole converter's operating point does not converge.

* Pairs 0 and 2 steer toward OUTN and pair 1 toward OUTP as their input rises. At each
* crossing the two pairs at their limits put one tail into each output, because the
* count of pairs is odd, so the common mode holds without a dummy pair. The output
* swings +/-125 uA x 1.6k.
.subckt folder3 IN0P IN0N IN1P IN1N IN2P IN2N OUTP OUTN VBH AVDD VSS

* pair 0
* Eight Nx=1 units a side, because the pairs' Vbe mismatch is the folders' largest
* share of the INL spread; every unit adds a base to the stage and a collector here.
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
* 680 ohm a side sets a gain near 1.4 on the 1.6k loads
xr0a e0a t0 VSS rppd w=4u l=10.21u
xr0b e0b t0 VSS rppd w=4u l=10.21u
* 125 uA tail on VBH from four units over one 3.1k, for 0.38 V at 31 uA a unit
* The tails must match, because at each crossing the two limiting pairs cancel.
xqt0_1 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xqt0_2 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xqt0_3 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xqt0_4 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xrt0 et0 VSS VSS rppd w=2u l=23.7u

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
xr1a e1a t1 VSS rppd w=4u l=10.21u
xr1b e1b t1 VSS rppd w=4u l=10.21u
xqt1_1 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xqt1_2 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xqt1_3 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xqt1_4 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xrt1 et1 VSS VSS rppd w=2u l=23.7u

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
xr2a e2a t2 VSS rppd w=4u l=10.21u
xr2b e2b t2 VSS rppd w=4u l=10.21u
xqt2_1 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xqt2_2 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xqt2_3 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xqt2_4 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xrt2 et2 VSS VSS rppd w=2u l=23.7u

* common-mode drop
* 800 ohm at 375 uA takes 0.3 V off the outputs. It keeps the combiner's
* collector-base junctions reverse biased at 2.7 V, and its tails keep 0.3 V of VCE
* at 2.3 V and -20 C. The price is 0.35 to 0.44 V of forward base-collector bias on
* this folder's units at their limits, which moves no crossing by more than 0.04 mV
* at 85 C in combiner8_dc.
xrcm AVDD ld VSS rppd w=4u l=12.06u

* loads, 1.6k: 4 um wide for 0.15 % matching
xrlp ld OUTP VSS rppd w=4u l=24.24u
xrln ld OUTN VSS rppd w=4u l=24.24u

* estimated wire load
cwp OUTP VSS 30f
cwn OUTN VSS 30f
.ends folder3
