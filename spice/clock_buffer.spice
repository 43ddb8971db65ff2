* Clock receiver and comparator clock driver

* Self-heating is off (selft=0) in every npn: it heats no device by more than about 5 K,
* and with it the whole converter's operating point does not converge.

.subckt clock_buffer CLKINP CLKINN CKP CKN DCLK AVDD DVDD VBH VSS

* receiver
* The inputs sit between 1.45 and 1.75 V whatever AVDD is, so the emitters do too, while the
* loads hang from AVDD. Nx=2 keeps the Vbe low and so the emitters high.
xqr1 rcn CLKINP re VSS npn13G2 Nx=2 selft=0
xqr2 rcp CLKINN re VSS npn13G2 Nx=2 selft=0
* 300 uA tail, Nx=3 over 1.17k at the reference's current density
xqr3 re VBH rr VSS npn13G2 Nx=3 selft=0
xrr3 rr VSS VSS rppd w=2u l=8.71u

* receiver cascodes
* The cascodes take the part of AVDD that the receiver pair and the driver cannot share.
* Their bases sit 0.11 V below AVDD, which leaves the receiver about 0.4 V of VCE at 2.3 V
* and -20 C with a pin at 1.75 V. Nx=1 keeps the load on rcn and rcp small.
xqc1 rn rc rcn VSS npn13G2 Nx=1 selft=0
xqc2 rp rc rcp VSS npn13G2 Nx=1 selft=0
* 60k keeps 20 to 30 uA in each cascode. An idle cascode's emitter would float up by 0.3 V
* and delay the next clock edge by about 5 ps. An npn sink here would see 1.54 V at 2.7 V.
xrc3 rcn VSS VSS rppd w=0.5u l=115u
xrc4 rcp VSS VSS rppd w=0.5u l=115u

* receiver loads
* The off driver's VCE is the loads' 0.23 V drop from AVDD, its own Vbe and, for about
* 30 ps as the pins become equal, most of half the swing. The drop only has to keep the on
* driver's base near its collector.
xrr0 AVDD rc VSS rppd w=1u l=0.95u
xrr4 rc rt VSS rppd w=1u l=0.95u
* 0.82k at 300 uA, a 0.25 V swing, which still switches the driver's 400 uA fully at 85 C
xrr1 rt rn VSS rppd w=1u l=2.90u
xrr2 rt rp VSS rppd w=1u l=2.90u

* driver
* Nx=1 keeps the Miller load on the receiver small. A slower rising edge there moves the
* crossing lower and raises the driver's VCE.
xqd1 dn rp de VSS npn13G2 Nx=1 selft=0
xqd2 dp rn de VSS npn13G2 Nx=1 selft=0
* 750 ohm at 400 uA, a 0.3 V swing, which switches the comparators' clock pairs fully
xrd1 AVDD dn VSS rppd w=2u l=5.5u
xrd2 AVDD dp VSS rppd w=2u l=5.5u
* 400 uA tail, Nx=4 over 875 ohm
xqd3 de VBH dr VSS npn13G2 Nx=4 selft=0
xrd3 dr VSS VSS rppd w=2u l=6.46u

* line followers
* The clock high level is AVDD less one follower Vbe, which leaves the comparator tails
* 0.2 V of VCE at 2.3 V and -20 C. Nx=4 keeps that Vbe low at 0.7 mA.
xqe1 AVDD dp CKP VSS npn13G2 Nx=4 selft=0
xqe2 AVDD dn CKN VSS npn13G2 Nx=4 selft=0
* 2.2k pulls each line down with about 0.7 mA, so a falling edge takes 70 to 130 ps
* into 38 clock bases and the wire.
xre1 CKP VSS VSS rppd w=2u l=16.7u
xre2 CKN VSS VSS rppd w=2u l=16.7u

* estimated wire load
cwp CKP VSS 60f
cwn CKN VSS 60f

* level shift to the PMOS mirror
* The clock lines are already one Vbe below AVDD, so they drive the pair directly. xqg2
* is diode-connected because a collector on AVDD would see 1.7 V at -20 C when off.
xqg1 gc CKP ge VSS npn13G2 Nx=1 selft=0
xqg2 CKN CKN ge VSS npn13G2 Nx=1 selft=0
* 100 uA tail, 3.5k
xqg3 ge VBH gr VSS npn13G2 Nx=1 selft=0
xrg3 gr VSS VSS rppd w=1u l=13.19u
* 8u/0.45u holds the diode near 1.2 V at 100 uA, which leaves xqg1 0.3 V of VCE at 2.7 V.
xpd gc gc AVDD AVDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpm y gc AVDD AVDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Bleed about 0.5 uA from the diode. With xqg1 off and no current, gc floats up to 0.4 V
* below AVDD, and xqg1 then sees 1.49 V of VCE as the pins become equal at 2.7 V and -20 C.
xng gc VBH VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 11k puts the mirrored 100 uA at about 1.1 V at every corner, since both follow rppd.
xry y VSS VSS rppd w=0.5u l=20.9u

* encoder clock, high while CKP is high
xn1 z y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 z y DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2u/4u drives the encoder's clock input, 50 fF in the bench
xn2 DCLK z VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 DCLK z DVDD DVDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire load of the internal nodes
cwi_rn rn VSS 2f
cwi_rcn rcn VSS 2f
cwi_re re VSS 2f
cwi_rp rp VSS 2f
cwi_rcp rcp VSS 2f
cwi_rc rc VSS 2f
cwi_rt rt VSS 2f
cwi_rr rr VSS 2f
cwi_dn dn VSS 2f
cwi_de de VSS 2f
cwi_dp dp VSS 2f
cwi_dr dr VSS 2f
cwi_gc gc VSS 2f
cwi_ge ge VSS 2f
cwi_gr gr VSS 2f
cwi_y y VSS 2f
cwi_z z VSS 2f
.ends clock_buffer
