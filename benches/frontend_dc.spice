SLIF front end: DC transfer from the input to every comparator

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
.param reft = 1.6375 vcm = {reft - 0.1875}
vreft reft_s 0 {reft}
rreft reft_s reft 2
vbg bg 0 1.2
xrext bg sense 0 rppd w=2u l=92u
vsense sense 0 0
firef 0 iref vsense 1

* clock held low, so every master latch tracks and loads the ring as in operation
vclkp clkp_s 0 1.45
vclkn clkn_s 0 1.75
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50

* differential input through 50 ohm a side
vd vd 0 0
einp inp_s 0 vol='vcm + v(vd) / 2'
einn inn_s 0 vol='vcm - v(vd) / 2'
rinp inp_s vinp 50
rinn inn_s vinn 50

* converter
.include ../spice/slif.spice
xslif vinp vinn reft iref clkp clkn cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14 cmp15 c24 c40 w clo chi dclk avdd dvdd 0 slif

* convergence aids
* A 10 Gohm shunt on every node lets the operating point of the mismatch samples converge
* by gmin stepping. It draws at most 0.3 nA a node, far below any level that is measured.
.option klu rshunt=1e10
* With the clock held every slave latch is bistable, so each gets a state to start from.
* With the extracted, self-heated input core one mismatch sample's operating point failed,
* with 'singular matrix' at the internal node of the 12.5 ohm ladder segment next to the
* sink, until the taps were also given their nominal levels (25 mV a segment below REFT) as
* the starting guess. The samples and corners that converged without these starting levels
* gave the same figures with them (doc/notes/frontend-dc-operating-point.md).
.nodeset v(xslif.xcmp0.sn)={vdd - 0.25} v(xslif.xcmp0.sp)={vdd}
.nodeset v(xslif.xcmp1.sn)={vdd - 0.25} v(xslif.xcmp1.sp)={vdd}
.nodeset v(xslif.xcmp2.sn)={vdd - 0.25} v(xslif.xcmp2.sp)={vdd}
.nodeset v(xslif.xcmp3.sn)={vdd - 0.25} v(xslif.xcmp3.sp)={vdd}
.nodeset v(xslif.xcmp4.sn)={vdd - 0.25} v(xslif.xcmp4.sp)={vdd}
.nodeset v(xslif.xcmp5.sn)={vdd - 0.25} v(xslif.xcmp5.sp)={vdd}
.nodeset v(xslif.xcmp6.sn)={vdd - 0.25} v(xslif.xcmp6.sp)={vdd}
.nodeset v(xslif.xcmp7.sn)={vdd - 0.25} v(xslif.xcmp7.sp)={vdd}
.nodeset v(xslif.xcmp8.sn)={vdd - 0.25} v(xslif.xcmp8.sp)={vdd}
.nodeset v(xslif.xcmp9.sn)={vdd - 0.25} v(xslif.xcmp9.sp)={vdd}
.nodeset v(xslif.xcmp10.sn)={vdd - 0.25} v(xslif.xcmp10.sp)={vdd}
.nodeset v(xslif.xcmp11.sn)={vdd - 0.25} v(xslif.xcmp11.sp)={vdd}
.nodeset v(xslif.xcmp12.sn)={vdd - 0.25} v(xslif.xcmp12.sp)={vdd}
.nodeset v(xslif.xcmp13.sn)={vdd - 0.25} v(xslif.xcmp13.sp)={vdd}
.nodeset v(xslif.xcmp14.sn)={vdd - 0.25} v(xslif.xcmp14.sp)={vdd}
.nodeset v(xslif.xcmp15.sn)={vdd - 0.25} v(xslif.xcmp15.sp)={vdd}
.nodeset v(xslif.xcmp24.sn)={vdd - 0.25} v(xslif.xcmp24.sp)={vdd}
.nodeset v(xslif.xcmp40.sn)={vdd - 0.25} v(xslif.xcmp40.sp)={vdd}
.nodeset v(xslif.xcmpw.sn)={vdd - 0.25} v(xslif.xcmpw.sp)={vdd}
.nodeset v(xslif.xcmplo.sn)={vdd - 0.25} v(xslif.xcmplo.sp)={vdd}
.nodeset v(xslif.xcmphi.sn)={vdd - 0.25} v(xslif.xcmphi.sp)={vdd}
.nodeset v(xslif.lt1)={reft - 0.025} v(xslif.lt2)={reft - 0.050} v(xslif.lt3)={reft - 0.075} v(xslif.lt4)={reft - 0.100} v(xslif.lt5)={reft - 0.125} v(xslif.lt6)={reft - 0.150} v(xslif.lt7)={reft - 0.175} v(xslif.lt8)={reft - 0.200} v(xslif.lt9)={reft - 0.225} v(xslif.lt10)={reft - 0.250} v(xslif.lt11)={reft - 0.275} v(xslif.lt12)={reft - 0.300} v(xslif.lt13)={reft - 0.325} v(xslif.lt14)={reft - 0.350} v(xslif.lt15)={reft - 0.375} v(xslif.lt16)={reft - 0.400}
.control
dc vd -0.6 0.6 2.5m

* comparator inputs
let in0 = v(xslif.t31) - v(xslif.t15)
let in1 = v(xslif.t0) - v(xslif.t16)
let in2 = v(xslif.t1) - v(xslif.t17)
let in3 = v(xslif.t2) - v(xslif.t18)
let in4 = v(xslif.t3) - v(xslif.t19)
let in5 = v(xslif.t4) - v(xslif.t20)
let in6 = v(xslif.t5) - v(xslif.t21)
let in7 = v(xslif.t6) - v(xslif.t22)
let in8 = v(xslif.t7) - v(xslif.t23)
let in9 = v(xslif.t8) - v(xslif.t24)
let in10 = v(xslif.t9) - v(xslif.t25)
let in11 = v(xslif.t10) - v(xslif.t26)
let in12 = v(xslif.t11) - v(xslif.t27)
let in13 = v(xslif.t12) - v(xslif.t28)
let in14 = v(xslif.t13) - v(xslif.t29)
let in15 = v(xslif.t14) - v(xslif.t30)
let in24 = v(xslif.c24p) - v(xslif.c24n)
let in40 = v(xslif.c40p) - v(xslif.c40n)
let inw = v(xslif.wp) - v(xslif.wn)
let inlo = v(xslif.lop) - v(xslif.lon)
let inhi = v(xslif.hip) - v(xslif.hin)

* master outputs, which track with the clock held
let m0 = v(xslif.xcmp0.mp) - v(xslif.xcmp0.mn)
let m1 = v(xslif.xcmp1.mp) - v(xslif.xcmp1.mn)
let m2 = v(xslif.xcmp2.mp) - v(xslif.xcmp2.mn)
let m3 = v(xslif.xcmp3.mp) - v(xslif.xcmp3.mn)
let m4 = v(xslif.xcmp4.mp) - v(xslif.xcmp4.mn)
let m5 = v(xslif.xcmp5.mp) - v(xslif.xcmp5.mn)
let m6 = v(xslif.xcmp6.mp) - v(xslif.xcmp6.mn)
let m7 = v(xslif.xcmp7.mp) - v(xslif.xcmp7.mn)
let m8 = v(xslif.xcmp8.mp) - v(xslif.xcmp8.mn)
let m9 = v(xslif.xcmp9.mp) - v(xslif.xcmp9.mn)
let m10 = v(xslif.xcmp10.mp) - v(xslif.xcmp10.mn)
let m11 = v(xslif.xcmp11.mp) - v(xslif.xcmp11.mn)
let m12 = v(xslif.xcmp12.mp) - v(xslif.xcmp12.mn)
let m13 = v(xslif.xcmp13.mp) - v(xslif.xcmp13.mn)
let m14 = v(xslif.xcmp14.mp) - v(xslif.xcmp14.mn)
let m15 = v(xslif.xcmp15.mp) - v(xslif.xcmp15.mn)
let m24 = v(xslif.xcmp24.mp) - v(xslif.xcmp24.mn)
let m40 = v(xslif.xcmp40.mp) - v(xslif.xcmp40.mn)
let mw = v(xslif.xcmpw.mp) - v(xslif.xcmpw.mn)
let mlo = v(xslif.xcmplo.mp) - v(xslif.xcmplo.mn)
let mhi = v(xslif.xcmphi.mp) - v(xslif.xcmphi.mn)
set wr_singlescale
set wr_vecnames
wrdata transfer.dat in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in24 in40 inw inlo inhi m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m24 m40 mw mlo mhi
.endc

.end
