* Coarse channel of SLIF8

* Eight of SLIF's coarse quads (coarse_quad, in SLIF's coarse channel) at codes 16 + 32i,
* (n - 128) x 3.125 mV = -350 to +350 mV in 100 mV steps. Quad i takes LT(31 - 4i) and
* LT(3 + 4i), a pair centred on LT17, because no pair of taps centred on the middle
* of the 35-segment ladder spans an even number of segments. The offset of the pair's
* centre is common to both inputs, so it does not move the threshold.
.subckt coarse8 VINP VINN LT3 LT7 LT11 LT15 LT19 LT23 LT27 LT31 CP0 CN0 CP1 CN1 CP2 CN2 CP3 CN3 CP4 CN4 CP5 CN5 CP6 CN6 CP7 CN7 VBL VCAS AVDD VSS

* quads, -350 mV first
xq0 VINP VINN LT31 LT3 CP0 CN0 VBL VCAS AVDD VSS coarse_quad
xq1 VINP VINN LT27 LT7 CP1 CN1 VBL VCAS AVDD VSS coarse_quad
xq2 VINP VINN LT23 LT11 CP2 CN2 VBL VCAS AVDD VSS coarse_quad
xq3 VINP VINN LT19 LT15 CP3 CN3 VBL VCAS AVDD VSS coarse_quad
xq4 VINP VINN LT15 LT19 CP4 CN4 VBL VCAS AVDD VSS coarse_quad
xq5 VINP VINN LT11 LT23 CP5 CN5 VBL VCAS AVDD VSS coarse_quad
xq6 VINP VINN LT7 LT27 CP6 CN6 VBL VCAS AVDD VSS coarse_quad
xq7 VINP VINN LT3 LT31 CP7 CN7 VBL VCAS AVDD VSS coarse_quad

* delay-matching capacitors, 18 um by 18 um (0.49 pF) a side
* First cut by estimate, to be fitted on the front end's AC bench. SLIF's fine path leads
* its light coarse path by 0.42 ns at tt. SLIF8 adds a second folding level (about 0.12 ns),
* a ring with twice the taps a driver (about 0.2 ns), and its coarse path loses SLIF's
* fold stage (about 0.1 ns), so the quads need about 0.85 ns more. A pole of 0.94 ns on the 1.74k loads gives
* that at 100 MHz, with about 60 fF of comparator, wire and cascode already on each output.
xcdp0 CP0 VSS cap_cmim w=18u l=18u
xcdn0 CN0 VSS cap_cmim w=18u l=18u
xcdp1 CP1 VSS cap_cmim w=18u l=18u
xcdn1 CN1 VSS cap_cmim w=18u l=18u
xcdp2 CP2 VSS cap_cmim w=18u l=18u
xcdn2 CN2 VSS cap_cmim w=18u l=18u
xcdp3 CP3 VSS cap_cmim w=18u l=18u
xcdn3 CN3 VSS cap_cmim w=18u l=18u
xcdp4 CP4 VSS cap_cmim w=18u l=18u
xcdn4 CN4 VSS cap_cmim w=18u l=18u
xcdp5 CP5 VSS cap_cmim w=18u l=18u
xcdn5 CN5 VSS cap_cmim w=18u l=18u
xcdp6 CP6 VSS cap_cmim w=18u l=18u
xcdn6 CN6 VSS cap_cmim w=18u l=18u
xcdp7 CP7 VSS cap_cmim w=18u l=18u
xcdn7 CN7 VSS cap_cmim w=18u l=18u
.ends coarse8
