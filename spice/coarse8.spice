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

* delay-matching capacitors, 22 um by 22 um (0.73 pF) a side
* Fitted on frontend8_ac. At this size the coarse path's group delay at 100 MHz is near
* its peak at tt and slow, because the pole on the 1.74k loads lies near 100 MHz, so
* larger capacitors only narrow the coarse bandwidth. The coarse path still leads by
* 166 ps at slow (doc/notes/coarse8-delay-capacitors.md).
xcdp0 CP0 VSS cap_cmim w=22u l=22u
xcdn0 CN0 VSS cap_cmim w=22u l=22u
xcdp1 CP1 VSS cap_cmim w=22u l=22u
xcdn1 CN1 VSS cap_cmim w=22u l=22u
xcdp2 CP2 VSS cap_cmim w=22u l=22u
xcdn2 CN2 VSS cap_cmim w=22u l=22u
xcdp3 CP3 VSS cap_cmim w=22u l=22u
xcdn3 CN3 VSS cap_cmim w=22u l=22u
xcdp4 CP4 VSS cap_cmim w=22u l=22u
xcdn4 CN4 VSS cap_cmim w=22u l=22u
xcdp5 CP5 VSS cap_cmim w=22u l=22u
xcdn5 CN5 VSS cap_cmim w=22u l=22u
xcdp6 CP6 VSS cap_cmim w=22u l=22u
xcdn6 CN6 VSS cap_cmim w=22u l=22u
xcdp7 CP7 VSS cap_cmim w=22u l=22u
xcdn7 CN7 VSS cap_cmim w=22u l=22u
.ends coarse8
