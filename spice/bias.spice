* Bias lines from IREF

* Self-heating is off (selft=0) in every npn: it heats no device by more than about 5 K,
* and with it the whole converter's operating point does not converge.

* VBH: a sink on this line carries 0.35 V on its emitter resistor, so npn13G2 Nx=1 selft=0 over
* 3.5k sinks 100 uA. It serves every sink under an AVDD-hung node.
* VBL: 0.12 V on the emitter resistor (Nx=1 over 1.2k sinks 100 uA), for the gain-stage
* tails, whose emitters follow the input and leave only 0.5 V at 2.3 V and -20 C.
* VCAS: cascode base line at REFT + 0.804 x (AVDD - REFT) up to about 2.4 V of AVDD, 2.16 V at
* 2.3 V, and held lower above it by the limiter below the divider.
* VBHSENSE and VBLSENSE are the reference bases, tied to VBH and VBL at the top level.
* They are ports so that a testbench can break each loop for its loop gain.
.subckt bias IREF REFT VBH VBHSENSE VBL VBLSENSE VCAS AVDD VSS

* VBH reference and its follower
* The diode in the collector takes one Vbe off the reference's VCE, which would otherwise
* carry the two Vbe of the IREF pin. A resistor there drops nothing while IREF rises, and
* left the reference at 1.57 V at -20 C during power-up.
xqr1d IREF IREF cr1 VSS npn13G2 Nx=1 selft=0
* 100k across the diode gives cr1 a DC path from IREF. Between two junctions that are
* off at the zero start it was held by gmin alone, and some mismatch draws lost their
* operating point there. It bypasses 8 uA of IREF and moves no reference current.
* The VBL reference keeps its diode alone: the same path there raised its VCE to 1.49 V
* at 2.3 V and -20 C during power-up.
xrr1d IREF cr1 VSS rhigh w=1u l=73.5u
* Four units share IREF, because the reference's Vbe offset moves every sink on VBH and
* with it the ladder's span. Each runs a quarter of a sink's current density, so its
* 15.5k carries the line's 0.35 V and the 36 mV of Vbe that the lower density gives up.
* 118.9 um, 0.17 % under that, lowers the ladder's span by 0.7 mV. The OVR thresholds follow
* the span, and over the mismatch sets of the three corners they lay 0.7 mV beyond +/-400 mV
* on average, so this centres them (doc/notes/overrange-beyond-full-scale.md).
xqr1_1 cr1 VBHSENSE er1_1 VSS npn13G2 Nx=1 selft=0
xrr1e_1 er1_1 VSS VSS rppd w=2u l=118.9u
xqr1_2 cr1 VBHSENSE er1_2 VSS npn13G2 Nx=1 selft=0
xrr1e_2 er1_2 VSS VSS rppd w=2u l=118.9u
xqr1_3 cr1 VBHSENSE er1_3 VSS npn13G2 Nx=1 selft=0
xrr1e_3 er1_3 VSS VSS rppd w=2u l=118.9u
xqr1_4 cr1 VBHSENSE er1_4 VSS npn13G2 Nx=1 selft=0
xrr1e_4 er1_4 VSS VSS rppd w=2u l=118.9u
xqf1 cf1 IREF VBH VSS npn13G2 Nx=1 selft=0
xrf1c AVDD cf1 VSS rppd w=1u l=22.8u
xrf1b VBH VSS VSS rppd w=1u l=76.7u

* PMOS mirror for the VBL reference
* The 3k over the sink takes 0.3 V off its VCE at 2.7 V.
xqm1 cm1 VBH em1 VSS npn13G2 Nx=1 selft=0
xrm1e em1 VSS VSS rppd w=1u l=13.2u
xrm1c pg cm1 VSS rppd w=1u l=11.3u
* Four 5 um fingers as S-D-S-D-S, 0.34 um outer and 0.38 um inner diffusions, which are
* the kit's own z1 and z2, so the areas are those that the model takes for as = 0.
xpd pg pg AVDD AVDD sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xpm1 irl pg AVDD AVDD sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* VBL reference and its follower
* 10k over the follower drops 0.5 V at its 50 uA, which keeps its VCE under 1.4 V at 2.7 V.
* The reference's collector diode works as in the VBH loop.
xqr2d irl irl cr2 VSS npn13G2 Nx=1 selft=0
xqr2 cr2 VBLSENSE er2 VSS npn13G2 Nx=1 selft=0
xrr2e er2 VSS VSS rppd w=1u l=4.35u
xqf2 cf2 irl VBL VSS npn13G2 Nx=1 selft=0
xrf2c AVDD cf2 VSS rppd w=1u l=38.2u
xrf2b VBL VSS VSS rppd w=1u l=76.7u

* cascode base line
* A 1.40k over 5.74k divider from AVDD to REFT, 121 uA at 2.5 V. The top of the input range
* follows REFT, so VCAS rises with it and takes only 0.8 of an AVDD step, which keeps the
* inputs 0.4 V at 2.3 V without starving the cascodes at 2.7 V. It returns its current
* into REFT, and while REFT is still off VCAS sits at 0.8 x AVDD. It needs no npn sink,
* which carried AVDD whenever VBH was low (1.78 V at 2.3 V with the ladder sinks saturated).
xrcas AVDD VCAS VSS rppd w=2u l=10.49u
xrcasb VCAS REFT VSS rppd w=2u l=43.88u

* VCAS limiter
* Above about 2.4 V of AVDD an NMOS pair takes up to about 0.2 mA out of VCAS, whose divider
* has 1.13k, so VCAS rises by less than half of an AVDD step there. The inputs' collector nodes
* float up to VCAS whenever both of their units are off, and at 2.7 V the divider alone took an
* off unit to 1.53 V when the input reached the bottom tap (doc/notes/vce-beyond-full-scale.md).
* The pair compares AVDD less 1.0 V with REFT. 9.75k at a 100 uA sink sets the 1.0 V, so the
* knee follows REFT and IREF x rppd, and the matched gates cancel. MOS, because an npn pair's
* off device sat a Vbe under REFT with VCAS above it, 1.52 V at 2.3 V and -20 C.
xrcs AVDD csa VSS rppd w=1u l=37.5u
* The shift's sink is an NMOS mirror fed from the VBL reference's PMOS mirror, 100 uA as there.
* An npn sink on VBH was off during power-up with its collector 13k from AVDD, and reached
* 1.60 V at 2.3 V and -20 C. With VBH low here pg follows AVDD, the sink is off and csa sits
* at AVDD, so the pair holds VCAS down and no npn carries the supply. The shift rises from
* 1.00 to 1.02 V from 2.3 to 2.7 V at tt (0.98 to 1.04 V over the corners and temperature
* ends), as the mirrors' output conductance would make it.
xpm2 pn pg AVDD AVDD sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmnd pn pn VSS VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmns csa pn VSS VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* Sixteen 5 um fingers a device, laid out as the mirror above, so that the pair is off within
* 2 mV of VCAS at 2.3 V.
xmc1 VCAS csa tcl VSS sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmc2 REFT REFT tcl VSS sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
* 4k tail to VSS, 0.15 to 0.25 mA: a resistor, so that the pair's sources have a DC path at
* the operating point's zero start, and no npn at all in the limiter.
xrct tcl VSS VSS rppd w=2u l=30.8u

* bias line decoupling
* MIM capacitors hold the lines against the kick of 19 comparator tails switching at every
* clock edge. 1.5 fF/um2, so 36.5 um is 2 pF and 26 um is 1 pF.
xdech VBH VSS cap_cmim w=36.5u l=36.5u
xdecl VBL VSS cap_cmim w=26u l=26u
xdecc VCAS VSS cap_cmim w=26u l=26u
xdeci IREF VSS cap_cmim w=26u l=26u

* VBL loop compensation
* The mirror output is the VBL loop's high-impedance node. Without a capacitor there the
* loop crosses over near 0.7 GHz with 15 degrees of margin, and 2 pF brings it to 50 MHz.
* It goes to AVDD, not VSS, so that irl and VBL rise with AVDD at power-up. Held to VSS,
* it kept VBL down until AVDD reached about 1.6 V, with AVDD across the follower.
xdecr irl AVDD cap_cmim w=36.5u l=36.5u

* estimated wire load of the bias lines
cwh VBH VSS 200f
cwl VBL VSS 100f
cwc VCAS VSS 100f
cwi IREF VSS 100f
cwr cr1 VSS 20f
.ends bias
