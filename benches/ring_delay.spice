Interpolation ring: tap source resistance and delay spread

* folder loads and output currents
* Each driver is the folder's 1.6k load with its collector current, 2.5 x 125 uA at rest
* and 125 uA of folding signal at 4 x 97 MHz, phased 45 degrees a driver.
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

* ring under test
xring FA_P FB_P FC_P FD_P FA_N FB_N FC_N FD_N t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 interp_ring

* comparator input load
* Each fine signal drives an npn pair with a gain of 2, sized as the comparator preamp
* (four Nx=1 units a side).
* Self-heating is off in this stand-in because its operating point does not converge with it.
xqa0_1 ca0 t0 e0 0 npn13G2 Nx=1 selft=0
xqa0_2 ca0 t0 e0 0 npn13G2 Nx=1 selft=0
xqa0_3 ca0 t0 e0 0 npn13G2 Nx=1 selft=0
xqa0_4 ca0 t0 e0 0 npn13G2 Nx=1 selft=0
xqb0_1 cb0 t16 e0 0 npn13G2 Nx=1 selft=0
xqb0_2 cb0 t16 e0 0 npn13G2 Nx=1 selft=0
xqb0_3 cb0 t16 e0 0 npn13G2 Nx=1 selft=0
xqb0_4 cb0 t16 e0 0 npn13G2 Nx=1 selft=0
xrca0 avdd ca0 0 rppd w=2u l=3.6u
xrcb0 avdd cb0 0 rppd w=2u l=3.6u
itail0 e0 0 100u
xqa1_1 ca1 t1 e1 0 npn13G2 Nx=1 selft=0
xqa1_2 ca1 t1 e1 0 npn13G2 Nx=1 selft=0
xqa1_3 ca1 t1 e1 0 npn13G2 Nx=1 selft=0
xqa1_4 ca1 t1 e1 0 npn13G2 Nx=1 selft=0
xqb1_1 cb1 t17 e1 0 npn13G2 Nx=1 selft=0
xqb1_2 cb1 t17 e1 0 npn13G2 Nx=1 selft=0
xqb1_3 cb1 t17 e1 0 npn13G2 Nx=1 selft=0
xqb1_4 cb1 t17 e1 0 npn13G2 Nx=1 selft=0
xrca1 avdd ca1 0 rppd w=2u l=3.6u
xrcb1 avdd cb1 0 rppd w=2u l=3.6u
itail1 e1 0 100u
xqa2_1 ca2 t2 e2 0 npn13G2 Nx=1 selft=0
xqa2_2 ca2 t2 e2 0 npn13G2 Nx=1 selft=0
xqa2_3 ca2 t2 e2 0 npn13G2 Nx=1 selft=0
xqa2_4 ca2 t2 e2 0 npn13G2 Nx=1 selft=0
xqb2_1 cb2 t18 e2 0 npn13G2 Nx=1 selft=0
xqb2_2 cb2 t18 e2 0 npn13G2 Nx=1 selft=0
xqb2_3 cb2 t18 e2 0 npn13G2 Nx=1 selft=0
xqb2_4 cb2 t18 e2 0 npn13G2 Nx=1 selft=0
xrca2 avdd ca2 0 rppd w=2u l=3.6u
xrcb2 avdd cb2 0 rppd w=2u l=3.6u
itail2 e2 0 100u
xqa3_1 ca3 t3 e3 0 npn13G2 Nx=1 selft=0
xqa3_2 ca3 t3 e3 0 npn13G2 Nx=1 selft=0
xqa3_3 ca3 t3 e3 0 npn13G2 Nx=1 selft=0
xqa3_4 ca3 t3 e3 0 npn13G2 Nx=1 selft=0
xqb3_1 cb3 t19 e3 0 npn13G2 Nx=1 selft=0
xqb3_2 cb3 t19 e3 0 npn13G2 Nx=1 selft=0
xqb3_3 cb3 t19 e3 0 npn13G2 Nx=1 selft=0
xqb3_4 cb3 t19 e3 0 npn13G2 Nx=1 selft=0
xrca3 avdd ca3 0 rppd w=2u l=3.6u
xrcb3 avdd cb3 0 rppd w=2u l=3.6u
itail3 e3 0 100u
xqa4_1 ca4 t4 e4 0 npn13G2 Nx=1 selft=0
xqa4_2 ca4 t4 e4 0 npn13G2 Nx=1 selft=0
xqa4_3 ca4 t4 e4 0 npn13G2 Nx=1 selft=0
xqa4_4 ca4 t4 e4 0 npn13G2 Nx=1 selft=0
xqb4_1 cb4 t20 e4 0 npn13G2 Nx=1 selft=0
xqb4_2 cb4 t20 e4 0 npn13G2 Nx=1 selft=0
xqb4_3 cb4 t20 e4 0 npn13G2 Nx=1 selft=0
xqb4_4 cb4 t20 e4 0 npn13G2 Nx=1 selft=0
xrca4 avdd ca4 0 rppd w=2u l=3.6u
xrcb4 avdd cb4 0 rppd w=2u l=3.6u
itail4 e4 0 100u
xqa5_1 ca5 t5 e5 0 npn13G2 Nx=1 selft=0
xqa5_2 ca5 t5 e5 0 npn13G2 Nx=1 selft=0
xqa5_3 ca5 t5 e5 0 npn13G2 Nx=1 selft=0
xqa5_4 ca5 t5 e5 0 npn13G2 Nx=1 selft=0
xqb5_1 cb5 t21 e5 0 npn13G2 Nx=1 selft=0
xqb5_2 cb5 t21 e5 0 npn13G2 Nx=1 selft=0
xqb5_3 cb5 t21 e5 0 npn13G2 Nx=1 selft=0
xqb5_4 cb5 t21 e5 0 npn13G2 Nx=1 selft=0
xrca5 avdd ca5 0 rppd w=2u l=3.6u
xrcb5 avdd cb5 0 rppd w=2u l=3.6u
itail5 e5 0 100u
xqa6_1 ca6 t6 e6 0 npn13G2 Nx=1 selft=0
xqa6_2 ca6 t6 e6 0 npn13G2 Nx=1 selft=0
xqa6_3 ca6 t6 e6 0 npn13G2 Nx=1 selft=0
xqa6_4 ca6 t6 e6 0 npn13G2 Nx=1 selft=0
xqb6_1 cb6 t22 e6 0 npn13G2 Nx=1 selft=0
xqb6_2 cb6 t22 e6 0 npn13G2 Nx=1 selft=0
xqb6_3 cb6 t22 e6 0 npn13G2 Nx=1 selft=0
xqb6_4 cb6 t22 e6 0 npn13G2 Nx=1 selft=0
xrca6 avdd ca6 0 rppd w=2u l=3.6u
xrcb6 avdd cb6 0 rppd w=2u l=3.6u
itail6 e6 0 100u
xqa7_1 ca7 t7 e7 0 npn13G2 Nx=1 selft=0
xqa7_2 ca7 t7 e7 0 npn13G2 Nx=1 selft=0
xqa7_3 ca7 t7 e7 0 npn13G2 Nx=1 selft=0
xqa7_4 ca7 t7 e7 0 npn13G2 Nx=1 selft=0
xqb7_1 cb7 t23 e7 0 npn13G2 Nx=1 selft=0
xqb7_2 cb7 t23 e7 0 npn13G2 Nx=1 selft=0
xqb7_3 cb7 t23 e7 0 npn13G2 Nx=1 selft=0
xqb7_4 cb7 t23 e7 0 npn13G2 Nx=1 selft=0
xrca7 avdd ca7 0 rppd w=2u l=3.6u
xrcb7 avdd cb7 0 rppd w=2u l=3.6u
itail7 e7 0 100u
xqa8_1 ca8 t8 e8 0 npn13G2 Nx=1 selft=0
xqa8_2 ca8 t8 e8 0 npn13G2 Nx=1 selft=0
xqa8_3 ca8 t8 e8 0 npn13G2 Nx=1 selft=0
xqa8_4 ca8 t8 e8 0 npn13G2 Nx=1 selft=0
xqb8_1 cb8 t24 e8 0 npn13G2 Nx=1 selft=0
xqb8_2 cb8 t24 e8 0 npn13G2 Nx=1 selft=0
xqb8_3 cb8 t24 e8 0 npn13G2 Nx=1 selft=0
xqb8_4 cb8 t24 e8 0 npn13G2 Nx=1 selft=0
xrca8 avdd ca8 0 rppd w=2u l=3.6u
xrcb8 avdd cb8 0 rppd w=2u l=3.6u
itail8 e8 0 100u
xqa9_1 ca9 t9 e9 0 npn13G2 Nx=1 selft=0
xqa9_2 ca9 t9 e9 0 npn13G2 Nx=1 selft=0
xqa9_3 ca9 t9 e9 0 npn13G2 Nx=1 selft=0
xqa9_4 ca9 t9 e9 0 npn13G2 Nx=1 selft=0
xqb9_1 cb9 t25 e9 0 npn13G2 Nx=1 selft=0
xqb9_2 cb9 t25 e9 0 npn13G2 Nx=1 selft=0
xqb9_3 cb9 t25 e9 0 npn13G2 Nx=1 selft=0
xqb9_4 cb9 t25 e9 0 npn13G2 Nx=1 selft=0
xrca9 avdd ca9 0 rppd w=2u l=3.6u
xrcb9 avdd cb9 0 rppd w=2u l=3.6u
itail9 e9 0 100u
xqa10_1 ca10 t10 e10 0 npn13G2 Nx=1 selft=0
xqa10_2 ca10 t10 e10 0 npn13G2 Nx=1 selft=0
xqa10_3 ca10 t10 e10 0 npn13G2 Nx=1 selft=0
xqa10_4 ca10 t10 e10 0 npn13G2 Nx=1 selft=0
xqb10_1 cb10 t26 e10 0 npn13G2 Nx=1 selft=0
xqb10_2 cb10 t26 e10 0 npn13G2 Nx=1 selft=0
xqb10_3 cb10 t26 e10 0 npn13G2 Nx=1 selft=0
xqb10_4 cb10 t26 e10 0 npn13G2 Nx=1 selft=0
xrca10 avdd ca10 0 rppd w=2u l=3.6u
xrcb10 avdd cb10 0 rppd w=2u l=3.6u
itail10 e10 0 100u
xqa11_1 ca11 t11 e11 0 npn13G2 Nx=1 selft=0
xqa11_2 ca11 t11 e11 0 npn13G2 Nx=1 selft=0
xqa11_3 ca11 t11 e11 0 npn13G2 Nx=1 selft=0
xqa11_4 ca11 t11 e11 0 npn13G2 Nx=1 selft=0
xqb11_1 cb11 t27 e11 0 npn13G2 Nx=1 selft=0
xqb11_2 cb11 t27 e11 0 npn13G2 Nx=1 selft=0
xqb11_3 cb11 t27 e11 0 npn13G2 Nx=1 selft=0
xqb11_4 cb11 t27 e11 0 npn13G2 Nx=1 selft=0
xrca11 avdd ca11 0 rppd w=2u l=3.6u
xrcb11 avdd cb11 0 rppd w=2u l=3.6u
itail11 e11 0 100u
xqa12_1 ca12 t12 e12 0 npn13G2 Nx=1 selft=0
xqa12_2 ca12 t12 e12 0 npn13G2 Nx=1 selft=0
xqa12_3 ca12 t12 e12 0 npn13G2 Nx=1 selft=0
xqa12_4 ca12 t12 e12 0 npn13G2 Nx=1 selft=0
xqb12_1 cb12 t28 e12 0 npn13G2 Nx=1 selft=0
xqb12_2 cb12 t28 e12 0 npn13G2 Nx=1 selft=0
xqb12_3 cb12 t28 e12 0 npn13G2 Nx=1 selft=0
xqb12_4 cb12 t28 e12 0 npn13G2 Nx=1 selft=0
xrca12 avdd ca12 0 rppd w=2u l=3.6u
xrcb12 avdd cb12 0 rppd w=2u l=3.6u
itail12 e12 0 100u
xqa13_1 ca13 t13 e13 0 npn13G2 Nx=1 selft=0
xqa13_2 ca13 t13 e13 0 npn13G2 Nx=1 selft=0
xqa13_3 ca13 t13 e13 0 npn13G2 Nx=1 selft=0
xqa13_4 ca13 t13 e13 0 npn13G2 Nx=1 selft=0
xqb13_1 cb13 t29 e13 0 npn13G2 Nx=1 selft=0
xqb13_2 cb13 t29 e13 0 npn13G2 Nx=1 selft=0
xqb13_3 cb13 t29 e13 0 npn13G2 Nx=1 selft=0
xqb13_4 cb13 t29 e13 0 npn13G2 Nx=1 selft=0
xrca13 avdd ca13 0 rppd w=2u l=3.6u
xrcb13 avdd cb13 0 rppd w=2u l=3.6u
itail13 e13 0 100u
xqa14_1 ca14 t14 e14 0 npn13G2 Nx=1 selft=0
xqa14_2 ca14 t14 e14 0 npn13G2 Nx=1 selft=0
xqa14_3 ca14 t14 e14 0 npn13G2 Nx=1 selft=0
xqa14_4 ca14 t14 e14 0 npn13G2 Nx=1 selft=0
xqb14_1 cb14 t30 e14 0 npn13G2 Nx=1 selft=0
xqb14_2 cb14 t30 e14 0 npn13G2 Nx=1 selft=0
xqb14_3 cb14 t30 e14 0 npn13G2 Nx=1 selft=0
xqb14_4 cb14 t30 e14 0 npn13G2 Nx=1 selft=0
xrca14 avdd ca14 0 rppd w=2u l=3.6u
xrcb14 avdd cb14 0 rppd w=2u l=3.6u
itail14 e14 0 100u
xqa15_1 ca15 t15 e15 0 npn13G2 Nx=1 selft=0
xqa15_2 ca15 t15 e15 0 npn13G2 Nx=1 selft=0
xqa15_3 ca15 t15 e15 0 npn13G2 Nx=1 selft=0
xqa15_4 ca15 t15 e15 0 npn13G2 Nx=1 selft=0
xqb15_1 cb15 t31 e15 0 npn13G2 Nx=1 selft=0
xqb15_2 cb15 t31 e15 0 npn13G2 Nx=1 selft=0
xqb15_3 cb15 t31 e15 0 npn13G2 Nx=1 selft=0
xqb15_4 cb15 t31 e15 0 npn13G2 Nx=1 selft=0
xrca15 avdd ca15 0 rppd w=2u l=3.6u
xrcb15 avdd cb15 0 rppd w=2u l=3.6u
itail15 e15 0 100u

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
