* SLIF8 clock buffer for 40 comparator loads

* Two of SLIF's clock buffers share the clock pins, and each drives the clock lines of 20
* comparators, about what one drives in SLIF (21). Each keeps its own cascoded receiver, so
* the two lines see no more load than SLIF's and keep its edges and VCE margins. The second
* buffer's DCLK is left on a stub. A single receiver with a follower tree would save about
* 0.8 mA of AVDD.
.subckt clock_buffer8 CLKINP CLKINN CKP0 CKN0 CKP1 CKN1 DCLK AVDD DVDD VBH VSS

* lines of the fine comparators 0 to 19, and DCLK
xa CLKINP CLKINN CKP0 CKN0 DCLK AVDD DVDD VBH VSS clock_buffer

* lines of the fine comparators 20 to 31 and the eight coarse comparators
xb CLKINP CLKINN CKP1 CKN1 dclk_stub AVDD DVDD VBH VSS clock_buffer
cstub dclk_stub VSS 5f
.ends clock_buffer8
