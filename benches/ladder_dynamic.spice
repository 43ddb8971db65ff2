Ladder taps under a full-scale 97 MHz input

* set the solver
.option klu method=gear noinit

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

* drive a full-scale 97 MHz sine through 50 ohm a side
vinp inp_source 0 sin({vcm} 0.2 97e6)
vinn inn_source 0 sin({vcm} -0.2 97e6)
rinp inp_source vinp 50
rinn inn_source vinn 50

* build the input core with its folders and the coarse quads as load
xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias
xcore vinp vinn reft lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n g7p g7n g8p g8n g9p g9n g10p g10n g11p g11n g12p g12n g13p g13n g14p g14n g15p g15n vbl vbh vcas avdd 0 input_core
xfa g0p g0n g4p g4n g8p g8n g12p g12n fap fan vcas vbh avdd 0 folder
xfb g1p g1n g5p g5n g9p g9n g13p g13n fbp fbn vcas vbh avdd 0 folder
xfc g2p g2n g6p g6n g10p g10n g14p g14n fcp fcn vcas vbh avdd 0 folder
xfd g3p g3n g7p g7n g11p g11n g15p g15n fdp fdn vcas vbh avdd 0 folder
xcoarse vinp vinn reft lt2 lt6 lt10 lt14 lt16 c24p c24n c40p c40n wp wn qbotp qbotn qtopp qtopn vbl vbh vcas avdd 0 coarse

.control

* save the taps and the terminals of every npn
save v(reft) v(vinp) v(vinn)
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save v(lt{$j})
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xcore.sp{$k}) v(xcore.sn{$k}) v(g{$k}p) v(g{$k}n)
  save v(xcore.ea1_{$k}) v(xcore.ea2_{$k}) v(xcore.eb1_{$k}) v(xcore.eb2_{$k})
  save v(xcore.ta{$k}) v(xcore.tb{$k}) v(xcore.eta{$k}) v(xcore.etb{$k})
end
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  save v(xcore.esink{$i})
end
foreach f a b c d
  save v(f{$f}p) v(f{$f}n) v(xf{$f}.ed) v(xf{$f}.etd)
  foreach i 0 1 2 3
    save v(xf{$f}.e{$i}a) v(xf{$f}.e{$i}b) v(xf{$f}.t{$i}) v(xf{$f}.et{$i})
  end
end
foreach q q24 q40 qlo qhi
  save v(xcoarse.{$q}p) v(xcoarse.{$q}n)
  foreach n sp sn ea1 ea2 eb1 eb2 tla tlb eta etb
    save v(xcoarse.x{$q}.{$n})
  end
end
foreach q qbot qtop
  save v({$q}p) v({$q}n)
  foreach n sp sn ea1 ea2 eb1 eb2 tla tlb eta etb
    save v(xcoarse.x{$q}.{$n})
  end
end
save v(c24p) v(c24n) v(c40p) v(c40n) v(wp) v(wn)
foreach n ea eb t et
  save v(xcoarse.xf24.{$n}) v(xcoarse.xf40.{$n})
end
foreach n e0a e0b e1a e1b t0 et0 t1 et1 ed etd
  save v(xcoarse.xfw.{$n})
end
save v(iref) v(vbh) v(vbl) v(vcas)
foreach n cr1 er1_1 er1_2 er1_3 er1_4 cf1 cm1 em1 irl cr2 er2 cf2
  save v(xbias.{$n})
end

* run one period to settle and two to measure
echo running three input periods
let period = 1 / 97e6
let t_settled = period
let t_end = 3 * period
tran 10p $&t_end 0 20p

* take each tap's deviation from its operating point
echo checking the ladder taps
let settled = time ge t_settled
let tap_error = 0
set tap_error_at = none
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let deviation = vecmax(abs(v(lt{$j}) - v(lt{$j})[0]) * settled)
  if deviation > tap_error
    let tap_error = deviation
    set tap_error_at = "lt{$j}"
  end
end
let tap_error_lsb = tap_error / 0.0125
print tap_error_lsb
echo largest tap error on $tap_error_at

* check the collector-emitter voltage of every npn
echo checking every npn for its highest VCE
let vce_max_v = 0
set vce_max_at = none
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let vce = vecmax(v(lt16) - v(xcore.esink{$i}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcore.qsink{$i}"
  end
end

* folders: pairs 0 and 2 take OUTN on their a side, pairs 1 and 3 OUTP
foreach f a b c d
  foreach i 0 2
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
  foreach i 0 1 2 3
    let vce = vecmax(v(xf{$f}.t{$i}) - v(xf{$f}.et{$i}))
    if vce > vce_max_v
      let vce_max_v = vce
      set vce_max_at = "xf{$f}.qt{$i}"
    end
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
  let vce = vecmax(v(xf{$f}.ed) - v(xf{$f}.etd))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xf{$f}.qtd"
  end
end

* coarse quads
foreach q q24 q40 qlo qhi
  let vce = vecmax(v(xcoarse.x{$q}.sn) - v(xcoarse.x{$q}.ea1))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qa1"
  end
  let vce = vecmax(v(xcoarse.x{$q}.sp) - v(xcoarse.x{$q}.ea2))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qa2"
  end
  let vce = vecmax(v(xcoarse.x{$q}.sp) - v(xcoarse.x{$q}.eb1))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qb1"
  end
  let vce = vecmax(v(xcoarse.x{$q}.sn) - v(xcoarse.x{$q}.eb2))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qb2"
  end
  let vce = vecmax(v(xcoarse.x{$q}.tla) - v(xcoarse.x{$q}.eta))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qta"
  end
  let vce = vecmax(v(xcoarse.x{$q}.tlb) - v(xcoarse.x{$q}.etb))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qtb"
  end
  let vce = vecmax(v(xcoarse.{$q}p) - v(xcoarse.x{$q}.sp))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qcp"
  end
  let vce = vecmax(v(xcoarse.{$q}n) - v(xcoarse.x{$q}.sn))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qcn"
  end
end

* overrange quads, whose outputs are ports
foreach q qbot qtop
  let vce = vecmax(v(xcoarse.x{$q}.sn) - v(xcoarse.x{$q}.ea1))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qa1"
  end
  let vce = vecmax(v(xcoarse.x{$q}.sp) - v(xcoarse.x{$q}.ea2))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qa2"
  end
  let vce = vecmax(v(xcoarse.x{$q}.sp) - v(xcoarse.x{$q}.eb1))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qb1"
  end
  let vce = vecmax(v(xcoarse.x{$q}.sn) - v(xcoarse.x{$q}.eb2))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qb2"
  end
  let vce = vecmax(v(xcoarse.x{$q}.tla) - v(xcoarse.x{$q}.eta))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qta"
  end
  let vce = vecmax(v(xcoarse.x{$q}.tlb) - v(xcoarse.x{$q}.etb))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qtb"
  end
  let vce = vecmax(v({$q}p) - v(xcoarse.x{$q}.sp))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qcp"
  end
  let vce = vecmax(v({$q}n) - v(xcoarse.x{$q}.sn))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.x{$q}.qcn"
  end
end

* coarse one-fold stages
foreach s 24 40
  let vce = vecmax(v(c{$s}n) - v(xcoarse.xf{$s}.ea))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.xf{$s}.qa"
  end
  let vce = vecmax(v(c{$s}p) - v(xcoarse.xf{$s}.eb))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.xf{$s}.qb"
  end
  let vce = vecmax(v(xcoarse.xf{$s}.t) - v(xcoarse.xf{$s}.et))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.xf{$s}.qt"
  end
end

* coarse window
let vce = vecmax(v(wn) - v(xcoarse.xfw.e0a))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xcoarse.xfw.q0a"
end
let vce = vecmax(v(wp) - v(xcoarse.xfw.e0b))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xcoarse.xfw.q0b"
end
let vce = vecmax(v(wp) - v(xcoarse.xfw.e1a))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xcoarse.xfw.q1a"
end
let vce = vecmax(v(wn) - v(xcoarse.xfw.e1b))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xcoarse.xfw.q1b"
end
let vce = vecmax(v(wp) - v(xcoarse.xfw.ed))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xcoarse.xfw.qd1"
end
let vce = vecmax(v(wn) - v(xcoarse.xfw.ed))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xcoarse.xfw.qd2"
end
foreach i 0 1
  let vce = vecmax(v(xcoarse.xfw.t{$i}) - v(xcoarse.xfw.et{$i}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xcoarse.xfw.qt{$i}"
  end
end
let vce = vecmax(v(xcoarse.xfw.ed) - v(xcoarse.xfw.etd))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xcoarse.xfw.qtd"
end

* bias lines
foreach i 1 2 3 4
  let vce = vecmax(v(xbias.cr1) - v(xbias.er1_{$i}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xbias.qr1_{$i}"
  end
end
let vce = vecmax(v(xbias.cf1) - v(vbh))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xbias.qf1"
end
let vce = vecmax(v(xbias.cm1) - v(xbias.em1))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xbias.qm1"
end
let vce = vecmax(v(xbias.cr2) - v(xbias.er2))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xbias.qr2"
end
let vce = vecmax(v(xbias.cf2) - v(vbl))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xbias.qf2"
end
let vce = vecmax(v(iref) - v(xbias.cr1))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xbias.qr1d"
end
let vce = vecmax(v(xbias.irl) - v(xbias.cr2))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xbias.qr2d"
end
print vce_max_v
echo highest VCE in $vce_max_at
.endc

.end
