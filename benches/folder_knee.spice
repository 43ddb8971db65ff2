Folder knee at the +25 mV crossing

* set the solver
.option klu

* feed the supplies and the ladder top
vavdd avdd 0 {vdd}
.param reft=1.6375
.param vcm={reft-0.1875}
vreft reft_source 0 {reft}
rreft reft_source reft 2

* make IREF as a bandgap voltage over rppd
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_sense 0 rppd w=2u l=92u
vbandgap_sense bandgap_sense 0 0
fref 0 iref vbandgap_sense 1

* drive the input through 50 ohm a side
vcm cm 0 {vcm}
vd diff 0 0
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5
rinp inp_source vinp 50
rinn inn_source vinn 50

* build the front end
xbias iref vbh vbh vbl vbl vcas avdd 0 bias
xcore vinp vinn reft lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n g7p g7n g8p g8n g9p g9n g10p g10n g11p g11n g12p g12n g13p g13n g14p g14n g15p g15n vbl vbh vcas avdd 0 input_core
xfa g0p g0n g4p g4n g8p g8n g12p g12n fap fan vcas vbh avdd 0 folder
xfb g1p g1n g5p g5n g9p g9n g13p g13n fbp fbn vcas vbh avdd 0 folder
xfc g2p g2n g6p g6n g10p g10n g14p g14n fcp fcn vcas vbh avdd 0 folder
xfd g3p g3n g7p g7n g11p g11n g15p g15n fdp fdn vcas vbh avdd 0 folder
xring fap fbp fcp fdp fan fbn fcn fdn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 interp_ring

* load each fine signal as a comparator input
* This npn pair of four Nx=1 units a side stands in for the comparator preamp, as in
* ring_delay. Self-heating is off because its operating point
* does not converge with it.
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

.control
save v(diff) v(fap) v(fan) v(g8p) v(g8n)

* sweep the input in 1 mV steps
* G8 makes FA's crossing at +25 mV, the interior one nearest mid-scale. FA's
* neighbouring crossings lie 200 mV away, so the sweep spans 100 mV either side of
* it, where FA reaches its limits.
echo sweeping the +25 mV crossing of FA
dc vd -0.080 0.130 0.001
let fa = v(fap) - v(fan)
let g8 = v(g8p) - v(g8n)

* find the folder crossing and its gain
meas dc fa_cross when fa=0 cross=1
let below = fa_cross - 0.001
let above = fa_cross + 0.001
meas dc fa_below find fa at=$&below
meas dc fa_above find fa at=$&above
let folder_gain = (fa_above - fa_below) / 0.002
print folder_gain

* fit a line through the crossing and take the worst deviation
* The deviation is given in % of the fitted line's value at the window's edge.
let dx = v(diff) - fa_cross
let window = abs(dx) le 0.0375
let fa_slope = mean(dx * fa * window) / mean(dx * dx * window)
let linearity_error_pct = 100 * vecmax(abs(fa - fa_slope * dx) * window) / abs(fa_slope * 0.0375)
print linearity_error_pct

* find where FA first reaches 90 % of each limit
let edge_high = fa_cross + 0.1
let edge_low = fa_cross - 0.1
meas dc limit_high max fa from=$&fa_cross to=$&edge_high
meas dc limit_low min fa from=$&edge_low to=$&fa_cross
let level_high = 0.9 * limit_high
let level_low = 0.9 * limit_low
meas dc knee_high when fa=$&level_high cross=1 from=$&fa_cross
meas dc knee_low when fa=$&level_low cross=last to=$&fa_cross
let knee_high_mv = 1000 * (knee_high - fa_cross)
let knee_low_mv = 1000 * (fa_cross - knee_low)
let knee_mv = knee_high_mv
if knee_low_mv > knee_mv
  let knee_mv = knee_low_mv
end
print knee_mv

* repeat for the gain stage on its own
echo measuring G8 at its crossing
meas dc g8_cross when g8=0 cross=1
let below = g8_cross - 0.001
let above = g8_cross + 0.001
meas dc g8_below find g8 at=$&below
meas dc g8_above find g8 at=$&above
let stage_gain = (g8_above - g8_below) / 0.002
print stage_gain
let dx = v(diff) - g8_cross
let window = abs(dx) le 0.0375
let g8_slope = mean(dx * g8 * window) / mean(dx * dx * window)
let stage_linear_error_pct = 100 * vecmax(abs(g8 - g8_slope * dx) * window) / abs(g8_slope * 0.0375)
print stage_linear_error_pct
.endc

.end
