Gain-stage and folder headroom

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

* start every slave latch in one state
* With the clock held each slave latch holds and also has a metastable DC solution.
* The nodesets hold only if the first Newton solve converges, and after gmin stepping
* the slaves can end metastable. That does not reach the ring, because with CLKP low
* the slave's input pair has no tail current.
.nodeset v(xcmp0.sn)={vdd - 0.25} v(xcmp0.sp)={vdd}
.nodeset v(xcmp1.sn)={vdd - 0.25} v(xcmp1.sp)={vdd}
.nodeset v(xcmp2.sn)={vdd - 0.25} v(xcmp2.sp)={vdd}
.nodeset v(xcmp3.sn)={vdd - 0.25} v(xcmp3.sp)={vdd}
.nodeset v(xcmp4.sn)={vdd - 0.25} v(xcmp4.sp)={vdd}
.nodeset v(xcmp5.sn)={vdd - 0.25} v(xcmp5.sp)={vdd}
.nodeset v(xcmp6.sn)={vdd - 0.25} v(xcmp6.sp)={vdd}
.nodeset v(xcmp7.sn)={vdd - 0.25} v(xcmp7.sp)={vdd}
.nodeset v(xcmp8.sn)={vdd - 0.25} v(xcmp8.sp)={vdd}
.nodeset v(xcmp9.sn)={vdd - 0.25} v(xcmp9.sp)={vdd}
.nodeset v(xcmp10.sn)={vdd - 0.25} v(xcmp10.sp)={vdd}
.nodeset v(xcmp11.sn)={vdd - 0.25} v(xcmp11.sp)={vdd}
.nodeset v(xcmp12.sn)={vdd - 0.25} v(xcmp12.sp)={vdd}
.nodeset v(xcmp13.sn)={vdd - 0.25} v(xcmp13.sp)={vdd}
.nodeset v(xcmp14.sn)={vdd - 0.25} v(xcmp14.sp)={vdd}
.nodeset v(xcmp15.sn)={vdd - 0.25} v(xcmp15.sp)={vdd}

.control

* save the terminals of every stage and folder device
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xcore.sp{$k}) v(xcore.sn{$k}) v(g{$k}p) v(g{$k}n)
  save v(xcore.ea1_{$k}) v(xcore.ea2_{$k}) v(xcore.eb1_{$k}) v(xcore.eb2_{$k})
  save v(xcore.ta{$k}) v(xcore.tb{$k}) v(xcore.eta{$k}) v(xcore.etb{$k})
end
foreach f a b c d
  save v(f{$f}p) v(f{$f}n) v(xf{$f}.ed) v(xf{$f}.etd)
  foreach i 0 1 2 3
    save v(xf{$f}.e{$i}a) v(xf{$f}.e{$i}b) v(xf{$f}.t{$i}) v(xf{$f}.et{$i})
  end
end
save v(lt16)
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  save v(xcore.esink{$i})
end

* sweep the full range and 10 % beyond it
echo sweeping the input from -0.44 V to +0.44 V
dc vd -0.44 0.44 0.005
let vce_max_v = 0
set vce_max_at = none

* input transistors, collectors at sp and sn
echo checking the input transistors
let input_vce_min_v = 10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vce = vecmin(v(xcore.sn{$k}) - v(xcore.ea1_{$k}))
  if vce < input_vce_min_v
    let input_vce_min_v = vce
    set input_at = "xcore.qa1_{$k}"
  end
  let vce = vecmin(v(xcore.sp{$k}) - v(xcore.ea2_{$k}))
  if vce < input_vce_min_v
    let input_vce_min_v = vce
    set input_at = "xcore.qa2_{$k}"
  end
  let vce = vecmin(v(xcore.sp{$k}) - v(xcore.eb1_{$k}))
  if vce < input_vce_min_v
    let input_vce_min_v = vce
    set input_at = "xcore.qb1_{$k}"
  end
  let vce = vecmin(v(xcore.sn{$k}) - v(xcore.eb2_{$k}))
  if vce < input_vce_min_v
    let input_vce_min_v = vce
    set input_at = "xcore.qb2_{$k}"
  end
  let vce = vecmax(v(xcore.sn{$k}) - v(xcore.ea1_{$k}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcore.qa1_{$k}"
  end
  let vce = vecmax(v(xcore.sp{$k}) - v(xcore.ea2_{$k}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcore.qa2_{$k}"
  end
  let vce = vecmax(v(xcore.sp{$k}) - v(xcore.eb1_{$k}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcore.qb1_{$k}"
  end
  let vce = vecmax(v(xcore.sn{$k}) - v(xcore.eb2_{$k}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcore.qb2_{$k}"
  end
end
print input_vce_min_v
echo least input VCE in $input_at

* cascodes
echo checking the cascodes
let cascode_vce_min_v = 10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vce = vecmin(v(g{$k}p) - v(xcore.sp{$k}))
  if vce < cascode_vce_min_v
    let cascode_vce_min_v = vce
    set cascode_at = "xcore.qcp{$k}"
  end
  let vce = vecmin(v(g{$k}n) - v(xcore.sn{$k}))
  if vce < cascode_vce_min_v
    let cascode_vce_min_v = vce
    set cascode_at = "xcore.qcn{$k}"
  end
  let vce = vecmax(v(g{$k}p) - v(xcore.sp{$k}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcore.qcp{$k}"
  end
  let vce = vecmax(v(g{$k}n) - v(xcore.sn{$k}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcore.qcn{$k}"
  end
end
print cascode_vce_min_v
echo least cascode VCE in $cascode_at

* gain-stage tails
echo checking the gain-stage tails
let tail_vce_min_v = 10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vce = vecmin(v(xcore.ta{$k}) - v(xcore.eta{$k}))
  if vce < tail_vce_min_v
    let tail_vce_min_v = vce
    set tail_at = "xcore.qta{$k}"
  end
  let vce = vecmin(v(xcore.tb{$k}) - v(xcore.etb{$k}))
  if vce < tail_vce_min_v
    let tail_vce_min_v = vce
    set tail_at = "xcore.qtb{$k}"
  end
  let vce = vecmax(v(xcore.ta{$k}) - v(xcore.eta{$k}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcore.qta{$k}"
  end
  let vce = vecmax(v(xcore.tb{$k}) - v(xcore.etb{$k}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcore.qtb{$k}"
  end
end
print tail_vce_min_v
echo least tail VCE in $tail_at

* ladder sinks
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let vce = vecmax(v(lt16) - v(xcore.esink{$i}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcore.qsink{$i}"
  end
end

* folder pairs
* Pairs 0 and 2 take OUTN on their a side and pairs 1 and 3 take OUTP.
echo checking the folder pairs and dummies
let folder_pair_vce_min_v = 10
foreach f a b c d
  foreach i 0 2
    let vce = vecmin(v(f{$f}n) - v(xf{$f}.e{$i}a))
    if vce < folder_pair_vce_min_v
      let folder_pair_vce_min_v = vce
      set folder_pair_at = "xf{$f}.q{$i}a"
    end
    let vce = vecmin(v(f{$f}p) - v(xf{$f}.e{$i}b))
    if vce < folder_pair_vce_min_v
      let folder_pair_vce_min_v = vce
      set folder_pair_at = "xf{$f}.q{$i}b"
    end
    let vce = vecmax(v(f{$f}n) - v(xf{$f}.e{$i}a))
    if vce > vce_max_v
      let vce_max_v = vce
      set vce_max_at = "xf{$f}.q{$i}a"
    end
    let vce = vecmax(v(f{$f}p) - v(xf{$f}.e{$i}b))
    if vce > vce_max_v
      let vce_max_v = vce
      set vce_max_at = "xf{$f}.q{$i}b"
    end
  end
  foreach i 1 3
    let vce = vecmin(v(f{$f}p) - v(xf{$f}.e{$i}a))
    if vce < folder_pair_vce_min_v
      let folder_pair_vce_min_v = vce
      set folder_pair_at = "xf{$f}.q{$i}a"
    end
    let vce = vecmin(v(f{$f}n) - v(xf{$f}.e{$i}b))
    if vce < folder_pair_vce_min_v
      let folder_pair_vce_min_v = vce
      set folder_pair_at = "xf{$f}.q{$i}b"
    end
    let vce = vecmax(v(f{$f}p) - v(xf{$f}.e{$i}a))
    if vce > vce_max_v
      let vce_max_v = vce
      set vce_max_at = "xf{$f}.q{$i}a"
    end
    let vce = vecmax(v(f{$f}n) - v(xf{$f}.e{$i}b))
    if vce > vce_max_v
      let vce_max_v = vce
      set vce_max_at = "xf{$f}.q{$i}b"
    end
  end
  let vce = vecmin(v(f{$f}p) - v(xf{$f}.ed))
  if vce < folder_pair_vce_min_v
    let folder_pair_vce_min_v = vce
    set folder_pair_at = "xf{$f}.qd1"
  end
  let vce = vecmax(v(f{$f}p) - v(xf{$f}.ed))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xf{$f}.qd1"
  end
  let vce = vecmax(v(f{$f}n) - v(xf{$f}.ed))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xf{$f}.qd2"
  end
end
print folder_pair_vce_min_v
echo least folder pair VCE in $folder_pair_at

* folder tails, the dummy's included
echo checking the folder tails
let folder_tail_vce_min_v = 10
foreach f a b c d
  foreach i 0 1 2 3
    let vce = vecmin(v(xf{$f}.t{$i}) - v(xf{$f}.et{$i}))
    if vce < folder_tail_vce_min_v
      let folder_tail_vce_min_v = vce
      set folder_tail_at = "xf{$f}.qt{$i}"
    end
    let vce = vecmax(v(xf{$f}.t{$i}) - v(xf{$f}.et{$i}))
    if vce > vce_max_v
      let vce_max_v = vce
      set vce_max_at = "xf{$f}.qt{$i}"
    end
  end
  let vce = vecmin(v(xf{$f}.ed) - v(xf{$f}.etd))
  if vce < folder_tail_vce_min_v
    let folder_tail_vce_min_v = vce
    set folder_tail_at = "xf{$f}.qtd"
  end
  let vce = vecmax(v(xf{$f}.ed) - v(xf{$f}.etd))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xf{$f}.qtd"
  end
end
print folder_tail_vce_min_v
echo least folder tail VCE in $folder_tail_at

print vce_max_v
echo highest VCE in $vce_max_at
.endc

.end
