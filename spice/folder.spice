* Four-times folder with dummy pair

* Self-heating is off (selft=0) in every npn: it heats no device by more than about 5 K,
* and with it the whole converter's operating point does not converge.

* Pair i takes gain stage 4i + m of folder m. Even pairs steer toward OUTN and odd pairs
* toward OUTP as their input rises, and the dummy adds one tail current to OUTP, so the
* output crosses zero at each of the four stage crossings and swings +/-125 uA x 1.6k.
.subckt folder IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N OUTP OUTN VCAS VBH AVDD VSS

* pair 0
* Four Nx=1 units a side keep the pair's offset near 0.5 mV referred to the input.
xq0a1 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a2 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a3 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0a4 OUTN IN0P e0a VSS npn13G2 Nx=1 selft=0
xq0b1 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b2 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b3 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
xq0b4 OUTP IN0N e0b VSS npn13G2 Nx=1 selft=0
* 400 ohm a side (50 mV at 125 uA) sets the fold's knee against the stage's 0.4 V swing
xr0a e0a t0 VSS rppd w=2u l=2.81u
xr0b e0b t0 VSS rppd w=2u l=2.81u
* 125 uA tail on VBH, 2.8k for the line's 0.35 V
xqt0 t0 VBH et0 VSS npn13G2 Nx=1 selft=0
xrt0 et0 VSS VSS rppd w=1u l=10.5u

* pair 1
xq1a1 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a2 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a3 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1a4 OUTP IN1P e1a VSS npn13G2 Nx=1 selft=0
xq1b1 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b2 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b3 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xq1b4 OUTN IN1N e1b VSS npn13G2 Nx=1 selft=0
xr1a e1a t1 VSS rppd w=2u l=2.81u
xr1b e1b t1 VSS rppd w=2u l=2.81u
xqt1 t1 VBH et1 VSS npn13G2 Nx=1 selft=0
xrt1 et1 VSS VSS rppd w=1u l=10.5u

* pair 2
xq2a1 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2a2 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2a3 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2a4 OUTN IN2P e2a VSS npn13G2 Nx=1 selft=0
xq2b1 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xq2b2 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xq2b3 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xq2b4 OUTP IN2N e2b VSS npn13G2 Nx=1 selft=0
xr2a e2a t2 VSS rppd w=2u l=2.81u
xr2b e2b t2 VSS rppd w=2u l=2.81u
xqt2 t2 VBH et2 VSS npn13G2 Nx=1 selft=0
xrt2 et2 VSS VSS rppd w=1u l=10.5u

* pair 3
xq3a1 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3a2 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3a3 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3a4 OUTP IN3P e3a VSS npn13G2 Nx=1 selft=0
xq3b1 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xq3b2 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xq3b3 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xq3b4 OUTN IN3N e3b VSS npn13G2 Nx=1 selft=0
xr3a e3a t3 VSS rppd w=2u l=2.81u
xr3b e3b t3 VSS rppd w=2u l=2.81u
xqt3 t3 VBH et3 VSS npn13G2 Nx=1 selft=0
xrt3 et3 VSS VSS rppd w=1u l=10.5u

* dummy pair
* Its base sits on VCAS, near the gain-stage output level, so the device stays out of
* saturation. The off half only matches OUTN's collector load to OUTP's.
xqd1 OUTP VCAS ed VSS npn13G2 Nx=1 selft=0
xqd2 OUTN ed ed VSS npn13G2 Nx=1 selft=0
xqtd ed VBH etd VSS npn13G2 Nx=1 selft=0
xrtd etd VSS VSS rppd w=1u l=10.5u

* loads, 1.6k: 2 um wide for 0.3 % matching
xrlp AVDD OUTP VSS rppd w=2u l=12.04u
xrln AVDD OUTN VSS rppd w=2u l=12.04u

* estimated wire load
cwp OUTP VSS 20f
cwn OUTN VSS 20f
.ends folder
