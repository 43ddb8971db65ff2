Folder knee at the +25 mV crossing

* set the solver
.option klu

* feed the supplies and the ladder top
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
.param reft=1.6375
.param vcm={reft-0.1875}
* VREFT and its 2 ohm stand for the receiver's reference buffer.
vreft reft_source 0 {reft}
rreft reft_source reft 2

* make IREF as a bandgap voltage over rppd
* It stands for the receiver's reference current.
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_sense 0 rppd w=2u l=92u
vbandgap_sense bandgap_sense 0 0
fref 0 iref vbandgap_sense 1

* drive the input through 50 ohm a side
* VD and the 50 ohm resistors stand for the receiver that drives the input pins.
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

* start the ladder taps at their nominal levels
* With the clock receiver's 0.25 V swing the operating point at fast failed, with the
* slave latches given a state and without, until the taps were given their nominal levels,
* 25 mV a segment below REFT, as in frontend_dc. The slaves get no state: with CLKP low
* their input pairs have no tail current, so they do not reach the ring.
.nodeset v(lt1)={reft - 0.025} v(lt2)={reft - 0.050} v(lt3)={reft - 0.075} v(lt4)={reft - 0.100} v(lt5)={reft - 0.125} v(lt6)={reft - 0.150} v(lt7)={reft - 0.175} v(lt8)={reft - 0.200} v(lt9)={reft - 0.225} v(lt10)={reft - 0.250} v(lt11)={reft - 0.275} v(lt12)={reft - 0.300} v(lt13)={reft - 0.325} v(lt14)={reft - 0.350} v(lt15)={reft - 0.375} v(lt16)={reft - 0.400}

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
