* Four-times folder with dummy pair

* Self-heating is off (selft=0) in every npn: it heats no device by more than about 5 K,
* and with it the whole converter's operating point does not converge.

* Pair i takes gain stage 4i + m of folder m. Even pairs steer toward OUTN and odd pairs
* toward OUTP as their input rises, and the dummy adds one tail current to OUTP, so the
* output crosses zero at each of the four stage crossings and swings +/-125 uA x 1.6k.
.subckt folder IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N OUTP OUTN VCAS VBH AVDD VSS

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
* 339 ohm a side (42 mV at 125 uA) sets the fold's knee against the stage's 0.4 V swing.
* It is 15 % under the 400 ohm that puts the edge transitions 1 and 63 where they lie at
* 27 C, so that they sit as far inside at -20 C as outside at 85 C.
xr0a e0a t0 VSS rppd w=4u l=4.95u
xr0b e0b t0 VSS rppd w=4u l=4.95u
* 125 uA tail on VBH from four Nx=4 units over one 3.4k rsil, for 0.42 V at 31 uA a unit
* Nx=4 puts the tails' emitters 38 mV (27 C) to 45 mV (85 C) higher than Nx=1 units at the same
* current in a single unit's DC run, which takes that much off their VCE. Near Nyquist at 2.7 V and 85 C the stage outputs rise by up to
* 0.1 V while a stage's floating collector node is discharged, and the pairs' emitter node
* follows them, which took Nx=1 tails to 1.50 V (doc/notes/vce-beyond-full-scale.md).
* The tails must match, because at each crossing the limiting pairs and the dummy cancel.
* rsil rises 3100 ppm/K, so the tail falls 15 % from 27 to 85 C and rises 16 % at -20 C.
* That holds the pairs' linear range (2 VT + I x 339 ohm) against VT, which moves the edge
* transitions with temperature.
xqt0_1 t0 VBH et0 VSS npn13G2 Nx=4 selft=0
xqt0_2 t0 VBH et0 VSS npn13G2 Nx=4 selft=0
xqt0_3 t0 VBH et0 VSS npn13G2 Nx=4 selft=0
xqt0_4 t0 VBH et0 VSS npn13G2 Nx=4 selft=0
xrt0 et0 VSS VSS rsil w=1u l=490u

* pair 1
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
xr1a e1a t1 VSS rppd w=4u l=4.95u
xr1b e1b t1 VSS rppd w=4u l=4.95u
xqt1_1 t1 VBH et1 VSS npn13G2 Nx=4 selft=0
xqt1_2 t1 VBH et1 VSS npn13G2 Nx=4 selft=0
xqt1_3 t1 VBH et1 VSS npn13G2 Nx=4 selft=0
xqt1_4 t1 VBH et1 VSS npn13G2 Nx=4 selft=0
xrt1 et1 VSS VSS rsil w=1u l=490u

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
xr2a e2a t2 VSS rppd w=4u l=4.95u
xr2b e2b t2 VSS rppd w=4u l=4.95u
xqt2_1 t2 VBH et2 VSS npn13G2 Nx=4 selft=0
xqt2_2 t2 VBH et2 VSS npn13G2 Nx=4 selft=0
xqt2_3 t2 VBH et2 VSS npn13G2 Nx=4 selft=0
xqt2_4 t2 VBH et2 VSS npn13G2 Nx=4 selft=0
xrt2 et2 VSS VSS rsil w=1u l=490u

* pair 3
xq3a1 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3a2 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3a3 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3a4 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3a5 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3a6 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3a7 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3a8 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3b1 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xq3b2 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xq3b3 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xq3b4 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xq3b5 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xq3b6 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xq3b7 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xq3b8 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xr3a e3a t3 VSS rppd w=4u l=4.95u
xr3b e3b t3 VSS rppd w=4u l=4.95u
xqt3_1 t3 VBH et3 VSS npn13G2 Nx=4 selft=0
xqt3_2 t3 VBH et3 VSS npn13G2 Nx=4 selft=0
xqt3_3 t3 VBH et3 VSS npn13G2 Nx=4 selft=0
xqt3_4 t3 VBH et3 VSS npn13G2 Nx=4 selft=0
xrt3 et3 VSS VSS rsil w=1u l=490u

* dummy pair
* Its base sits on VCAS, near the gain-stage output level, so the device stays out of
* saturation. The off half only matches OUTN's collector load to OUTP's. Its tail is a
* pair's tail.
xqd1 OUTP VCAS ed VSS npn13G2 Nx=1 selft=0
xqd2 OUTN ed ed VSS npn13G2 Nx=1 selft=0
xqtd_1 ed VBH etd VSS npn13G2 Nx=4 selft=0
xqtd_2 ed VBH etd VSS npn13G2 Nx=4 selft=0
xqtd_3 ed VBH etd VSS npn13G2 Nx=4 selft=0
xqtd_4 ed VBH etd VSS npn13G2 Nx=4 selft=0
xrtd etd VSS VSS rsil w=1u l=490u

* loads, 1.6k: 4 um wide for 0.15 % matching
xrlp AVDD OUTP VSS rppd w=4u l=24.24u
xrln AVDD OUTN VSS rppd w=4u l=24.24u

* estimated wire load
cwp OUTP VSS 30f
cwn OUTN VSS 30f
.ends folder
