Interpolation ring: tap source resistance and delay spread

* folder loads and output currents
* Each source and resistor stands for one folder output. The resistor is the folder's 1.6k
* load, and the source its collector current, 2.5 x 125 uA at rest and 125 uA of
* folding signal at 4 x 97 MHz, phased 45 degrees a driver.
vdd avdd 0 {vdd}
.param ffold = 388e6
xload0 avdd FA_P 0 rppd w=1u l=5.88u
ifold0 FA_P 0 dc 312.5u ac 125u 0
xload1 avdd FB_P 0 rppd w=1u l=5.88u
ifold1 FB_P 0 dc 312.5u ac 125u -45
xload2 avdd FC_P 0 rppd w=1u l=5.88u
ifold2 FC_P 0 dc 312.5u ac 125u -90
xload3 avdd FD_P 0 rppd w=1u l=5.88u
ifold3 FD_P 0 dc 312.5u ac 125u -135
xload4 avdd FA_N 0 rppd w=1u l=5.88u
ifold4 FA_N 0 dc 312.5u ac 125u -180
xload5 avdd FB_N 0 rppd w=1u l=5.88u
ifold5 FB_N 0 dc 312.5u ac 125u -225
xload6 avdd FC_N 0 rppd w=1u l=5.88u
ifold6 FC_N 0 dc 312.5u ac 125u -270
xload7 avdd FD_N 0 rppd w=1u l=5.88u
ifold7 FD_N 0 dc 312.5u ac 125u -315

* feed the comparators' supply and bias
vdvdd dvdd 0 {dvdd}
* IREF stands for the receiver's reference current, a 1.2 V bandgap over rppd with
* 0.5 pF at its output.
vbg bg 0 1.2
xrext bg sense 0 rppd w=2u l=92u
vsense sense 0 0
firef 0 iref vsense 1
ciref iref 0 0.5p
xbias iref vbh vbh vbl vbl vcas avdd 0 bias

* ring under test
xring FA_P FB_P FC_P FD_P FA_N FB_N FC_N FD_N t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 interp_ring

* hold the clock with CLKP low, so every master latch tracks and loads the ring
* The held levels stand for the clock pins parked low, as frontend_dc holds them.
vclkp clkp_s 0 1.45
vclkn clkn_s 0 1.75
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50
xclock clkp clkn ckp ckn dclk avdd dvdd vbh 0 clock_buffer

* load the fine signals with their comparators, as in the converter
xcmp0 t31 t15 ckp ckn cmp0 avdd dvdd vbh 0 comparator
xcmp1 t0 t16 ckp ckn cmp1 avdd dvdd vbh 0 comparator
xcmp2 t1 t17 ckp ckn cmp2 avdd dvdd vbh 0 comparator
xcmp3 t2 t18 ckp ckn cmp3 avdd dvdd vbh 0 comparator
xcmp4 t3 t19 ckp ckn cmp4 avdd dvdd vbh 0 comparator
xcmp5 t4 t20 ckp ckn cmp5 avdd dvdd vbh 0 comparator
xcmp6 t5 t21 ckp ckn cmp6 avdd dvdd vbh 0 comparator
xcmp7 t6 t22 ckp ckn cmp7 avdd dvdd vbh 0 comparator
xcmp8 t7 t23 ckp ckn cmp8 avdd dvdd vbh 0 comparator
xcmp9 t8 t24 ckp ckn cmp9 avdd dvdd vbh 0 comparator
xcmp10 t9 t25 ckp ckn cmp10 avdd dvdd vbh 0 comparator
xcmp11 t10 t26 ckp ckn cmp11 avdd dvdd vbh 0 comparator
xcmp12 t11 t27 ckp ckn cmp12 avdd dvdd vbh 0 comparator
xcmp13 t12 t28 ckp ckn cmp13 avdd dvdd vbh 0 comparator
xcmp14 t13 t29 ckp ckn cmp14 avdd dvdd vbh 0 comparator
xcmp15 t14 t30 ckp ckn cmp15 avdd dvdd vbh 0 comparator

* tap test currents
itest0 0 t0 dc 0 ac 0
itest1 0 t1 dc 0 ac 0
itest2 0 t2 dc 0 ac 0
itest3 0 t3 dc 0 ac 0
itest4 0 t4 dc 0 ac 0
itest5 0 t5 dc 0 ac 0
itest6 0 t6 dc 0 ac 0
itest7 0 t7 dc 0 ac 0
itest8 0 t8 dc 0 ac 0
itest9 0 t9 dc 0 ac 0
itest10 0 t10 dc 0 ac 0
itest11 0 t11 dc 0 ac 0
itest12 0 t12 dc 0 ac 0
itest13 0 t13 dc 0 ac 0
itest14 0 t14 dc 0 ac 0
itest15 0 t15 dc 0 ac 0
itest16 0 t16 dc 0 ac 0
itest17 0 t17 dc 0 ac 0
itest18 0 t18 dc 0 ac 0
itest19 0 t19 dc 0 ac 0
itest20 0 t20 dc 0 ac 0
itest21 0 t21 dc 0 ac 0
itest22 0 t22 dc 0 ac 0
itest23 0 t23 dc 0 ac 0
itest24 0 t24 dc 0 ac 0
itest25 0 t25 dc 0 ac 0
itest26 0 t26 dc 0 ac 0
itest27 0 t27 dc 0 ac 0
itest28 0 t28 dc 0 ac 0
itest29 0 t29 dc 0 ac 0
itest30 0 t30 dc 0 ac 0
itest31 0 t31 dc 0 ac 0

* leave the slave latches without a starting state
* With CLKP low a slave holds and its input pair carries no tail current, so whichever of
* its DC solutions the operating point finds does not reach the ring. Each of the 33 ac
* analyses below solves the operating point again, and slave nodesets about double that.

.control

* source resistance of every tap
foreach m 0 1 2 3 4 5 6 7
  alter ifold$m acmag = 0
end
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter itest$n acmag = 1
  ac lin 1 1e6 1e6
  let rsrc = real(v(t$n))
  echo source_ohm_tap$n = $&rsrc
  alter itest$n acmag = 0
end
foreach m 0 1 2 3 4 5 6 7
  alter ifold$m acmag = 125u
end

* delay of every fine signal against its static phase
ac lin 388 1e6 388e6
let delays = vector(16)
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $n + 16
  let phase = cph(v(t$n) - v(t$&k))
  let delays[$n] = -(phase[387] - phase[0]) / (2 * pi * 388e6) * 1e12
  let this = delays[$n]
  echo delay_ps_fine$n = $&this
end
let delay_spread_ps = maximum(delays) - minimum(delays)
print delay_spread_ps
.endc

.end
