Combiner C0 on its three folders, DC sweep

* set the solver
.option klu

* feed the supply and REFT
* REFT sits at SLIF's level, because the bias cell is SLIF's.
vavdd avdd 0 {vdd}
vreft reft_source 0 1.6375
rreft reft_source reft 2

* make IREF as a bandgap voltage over rppd, and VBH from the bias cell
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_sense 0 rppd w=2u l=92u
vbandgap_sense bandgap_sense 0 0
fref 0 iref vbandgap_sense 1
xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias

* model the nine gain stages that C0 takes
* Ideal sources stand for the input_core8 quads G0, G4, ..., G32, because that core is
* not yet built. Each is tanh-like with a slope of 6 (twice the SLIF stage's 3.0) and
* saturates at +/-0.4 V differential, 0.4 V pp a side, as the SLIF stage does. Its
* common mode is AVDD - 0.25 V - 0.2 V, and Gk crosses zero at (k - 17.5) x 25 mV.
* 1.74k a side stands for the stage's load.
.param stage_gain = 6
.param stage_limit = 0.4
.param stage_cm_drop = 0.45
vd diff 0 0
bg0p g0p_s 0 v = v(avdd) - {stage_cm_drop} + {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) + 0.4375))
bg0n g0n_s 0 v = v(avdd) - {stage_cm_drop} - {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) + 0.4375))
bg4p g4p_s 0 v = v(avdd) - {stage_cm_drop} + {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) + 0.3375))
bg4n g4n_s 0 v = v(avdd) - {stage_cm_drop} - {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) + 0.3375))
bg8p g8p_s 0 v = v(avdd) - {stage_cm_drop} + {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) + 0.2375))
bg8n g8n_s 0 v = v(avdd) - {stage_cm_drop} - {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) + 0.2375))
bg12p g12p_s 0 v = v(avdd) - {stage_cm_drop} + {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) + 0.1375))
bg12n g12n_s 0 v = v(avdd) - {stage_cm_drop} - {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) + 0.1375))
bg16p g16p_s 0 v = v(avdd) - {stage_cm_drop} + {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) + 0.0375))
bg16n g16n_s 0 v = v(avdd) - {stage_cm_drop} - {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) + 0.0375))
bg20p g20p_s 0 v = v(avdd) - {stage_cm_drop} + {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) - 0.0625))
bg20n g20n_s 0 v = v(avdd) - {stage_cm_drop} - {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) - 0.0625))
bg24p g24p_s 0 v = v(avdd) - {stage_cm_drop} + {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) - 0.1625))
bg24n g24n_s 0 v = v(avdd) - {stage_cm_drop} - {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) - 0.1625))
bg28p g28p_s 0 v = v(avdd) - {stage_cm_drop} + {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) - 0.2625))
bg28n g28n_s 0 v = v(avdd) - {stage_cm_drop} - {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) - 0.2625))
bg32p g32p_s 0 v = v(avdd) - {stage_cm_drop} + {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) - 0.3625))
bg32n g32n_s 0 v = v(avdd) - {stage_cm_drop} - {stage_limit/2} * tanh({stage_gain/stage_limit} * (v(diff) - 0.3625))
rg0p g0p_s g0p 1.74k
rg0n g0n_s g0n 1.74k
rg4p g4p_s g4p 1.74k
rg4n g4n_s g4n 1.74k
rg8p g8p_s g8p 1.74k
rg8n g8n_s g8n 1.74k
rg12p g12p_s g12p 1.74k
rg12n g12n_s g12n 1.74k
rg16p g16p_s g16p 1.74k
rg16n g16n_s g16n 1.74k
rg20p g20p_s g20p 1.74k
rg20n g20n_s g20n 1.74k
rg24p g24p_s g24p 1.74k
rg24n g24n_s g24n 1.74k
rg28p g28p_s g28p 1.74k
rg28n g28n_s g28n 1.74k
rg32p g32p_s g32p 1.74k
rg32n g32n_s g32n 1.74k

* build the folders T(0,0), T(0,1), T(0,2) and the combiner C0
* Each cell has its own 0 V supply source, so that its current can be read.
vsupply_t0 avdd avdd_t0 0
vsupply_t1 avdd avdd_t1 0
vsupply_t2 avdd avdd_t2 0
vsupply_c0 avdd avdd_c0 0
xt0 g0p g0n g12p g12n g24p g24n t0p t0n vbh avdd_t0 0 folder3
xt1 g4p g4n g16p g16n g28p g28n t1p t1n vbh avdd_t1 0 folder3
xt2 g8p g8n g20p g20n g32p g32n t2p t2n vbh avdd_t2 0 folder3
xc0 t0p t0n t1p t1n t2p t2n c0p c0n vbh avdd_c0 0 combiner3

.control
save all

* sweep the input in 0.5 mV steps
echo sweeping the input from -0.45 V to +0.45 V
dc vd -0.45 0.45 0.0005
let x = v(diff)
let n = length(x)
let c0 = v(c0p) - v(c0n)
let f0 = v(t0p) - v(t0n)
let f1 = v(t1p) - v(t1n)
let f2 = v(t2p) - v(t2n)

* find the combiner's crossings
* A crossing is placed by linear interpolation between the two points around it,
* and its ideal place is that of its gain stage, -437.5 mV + 100 mV x i.
echo finding the crossings of C0
let place = vector(20) * 0
let slope = vector(20) * 0
let crossings = 0
let i = 1
while i < n
  let a = c0[i - 1]
  let b = c0[i]
  if a * b le 0
    if b ne 0
      if crossings < 20
        let place[crossings] = x[i - 1] - a * (x[i] - x[i - 1]) / (b - a)
        let slope[crossings] = (b - a) / (x[i] - x[i - 1])
      end
      let crossings = crossings + 1
    end
  end
  let i = i + 1
end
print crossings
let spacing_min_mv = 1000
let spacing_max_mv = 0
let deviation_max_mv = 0
let k = 0
while k < crossings
  let place_mv = 1000 * place[k]
  let ideal_mv = -437.5 + 100 * k
  let deviation_mv = place_mv - ideal_mv
  echo crossing $&k at $&place_mv mV, ideal $&ideal_mv mV, off by $&deviation_mv mV
  if abs(deviation_mv) > deviation_max_mv
    let deviation_max_mv = abs(deviation_mv)
  end
  if k > 0
    let spacing_mv = 1000 * (place[k] - place[k - 1])
    if spacing_mv < spacing_min_mv
      let spacing_min_mv = spacing_mv
    end
    if spacing_mv > spacing_max_mv
      let spacing_max_mv = spacing_mv
    end
  end
  let k = k + 1
end
print spacing_min_mv spacing_max_mv deviation_max_mv

* take the output's limit and the least fold height
* The fold height is the largest |C0| between two neighbouring crossings.
let limit_mv = 1000 * vecmax(abs(c0))
let fold_min_mv = 1000
let k = 1
while k < crossings
  let lower = place[k - 1]
  let upper = place[k]
  let inside = (x gt lower) * (x lt upper)
  let height_mv = 1000 * vecmax(abs(c0) * inside)
  if height_mv < fold_min_mv
    let fold_min_mv = height_mv
  end
  let k = k + 1
end
print limit_mv fold_min_mv

* measure the gain of each level at every combiner crossing
* The combiner's gain is its slope over that of the folder crossing there, and the
* folder's is its slope over that of its gain stage. Crossing k of C0 is a crossing of
* folder T(0, k mod 3) and of stage G(4k).
let combiner_gain_min = 100
let combiner_gain_max = 0
let folder_gain_min = 100
let folder_gain_max = 0
let k = 0
while k < crossings
  let below = place[k] - 0.001
  let above = place[k] + 0.001
  let m = k - 3 * floor(k / 3)
  set folder = "$&m"
  let stage = 4 * k
  set stage = "$&stage"
  let f = v(t{$folder}p) - v(t{$folder}n)
  let g = v(g{$stage}p) - v(g{$stage}n)
  meas dc gb find g at=$&below
  meas dc ga find g at=$&above
  meas dc fb find f at=$&below
  meas dc fa find f at=$&above
  meas dc cb find c0 at=$&below
  meas dc ca find c0 at=$&above
  let combiner_gain = abs((ca - cb) / (fa - fb))
  let folder_gain = abs((fa - fb) / (ga - gb))
  if combiner_gain < combiner_gain_min
    let combiner_gain_min = combiner_gain
  end
  if combiner_gain > combiner_gain_max
    let combiner_gain_max = combiner_gain
  end
  if folder_gain < folder_gain_min
    let folder_gain_min = folder_gain
  end
  if folder_gain > folder_gain_max
    let folder_gain_max = folder_gain
  end
  let k = k + 1
end
print folder_gain_min folder_gain_max combiner_gain_min combiner_gain_max

* find the folders' crossings
* Folder T(0, m) crosses at its three stages, -437.5 mV + 100 mV x m + 300 mV x j.
echo finding the crossings of the folders
let folder_deviation_max_mv = 0
let folder_limit_mv = 0
let folder_cm_span_mv = 0
foreach m 0 1 2
  let f = v(t{$m}p) - v(t{$m}n)
  let cm = (v(t{$m}p) + v(t{$m}n)) / 2
  if 1000 * (vecmax(cm) - vecmin(cm)) > folder_cm_span_mv
    let folder_cm_span_mv = 1000 * (vecmax(cm) - vecmin(cm))
  end
  if 1000 * vecmax(abs(f)) > folder_limit_mv
    let folder_limit_mv = 1000 * vecmax(abs(f))
  end
  let count = 0
  let i = 1
  while i < n
    let a = f[i - 1]
    let b = f[i]
    if a * b le 0
      if b ne 0
        let place_mv = 1000 * (x[i - 1] - a * (x[i] - x[i - 1]) / (b - a))
        let ideal_mv = -437.5 + 100 * $m + 300 * count
        let deviation_mv = place_mv - ideal_mv
        echo folder T(0,$m) crossing $&count at $&place_mv mV, ideal $&ideal_mv mV, off by $&deviation_mv mV
        if abs(deviation_mv) > folder_deviation_max_mv
          let folder_deviation_max_mv = abs(deviation_mv)
        end
        let count = count + 1
      end
    end
    let i = i + 1
  end
  echo folder T(0,$m) crossings = $&count
end
print folder_deviation_max_mv folder_limit_mv folder_cm_span_mv

* check every npn's VCE and the pairs' VCB
* Pair i's a side has its collector on OUTN for pairs 0 and 2 and on OUTP for pair 1.
echo checking the npn headroom
let vce_max_v = 0
set vce_max_at = none
let tail_vce_min_v = 10
set tail_at = none
let combiner_vcb_min_v = 10
set combiner_vcb_at = none
let folder_vcb_min_v = 10
set folder_vcb_at = none
foreach cell t0 t1 t2 c0
  foreach i 0 1 2
    if $i = 1
      let ca = v({$cell}p)
      let cb = v({$cell}n)
    else
      let ca = v({$cell}n)
      let cb = v({$cell}p)
    end
    let vce = vecmax(ca - v(x{$cell}.e{$i}a))
    if vce > vce_max_v
      let vce_max_v = vce
      set vce_max_at = "x{$cell}.q{$i}a"
    end
    let vce = vecmax(cb - v(x{$cell}.e{$i}b))
    if vce > vce_max_v
      let vce_max_v = vce
      set vce_max_at = "x{$cell}.q{$i}b"
    end
    let vce = vecmax(v(x{$cell}.t{$i}) - v(x{$cell}.et{$i}))
    if vce > vce_max_v
      let vce_max_v = vce
      set vce_max_at = "x{$cell}.qt{$i}"
    end
    let vce = vecmin(v(x{$cell}.t{$i}) - v(x{$cell}.et{$i}))
    if vce < tail_vce_min_v
      let tail_vce_min_v = vce
      set tail_at = "x{$cell}.qt{$i}"
    end
  end
end
foreach i 0 1 2
  if $i = 1
    let ca = v(c0p)
    let cb = v(c0n)
  else
    let ca = v(c0n)
    let cb = v(c0p)
  end
  let vcb = vecmin(ca - v(t{$i}p))
  if vcb < combiner_vcb_min_v
    let combiner_vcb_min_v = vcb
    set combiner_vcb_at = "xc0.q{$i}a"
  end
  let vcb = vecmin(cb - v(t{$i}n))
  if vcb < combiner_vcb_min_v
    let combiner_vcb_min_v = vcb
    set combiner_vcb_at = "xc0.q{$i}b"
  end
end
foreach m 0 1 2
  foreach i 0 1 2
    let stage = 4 * $m + 12 * $i
    set stage = "$&stage"
    if $i = 1
      let ca = v(t{$m}p)
      let cb = v(t{$m}n)
    else
      let ca = v(t{$m}n)
      let cb = v(t{$m}p)
    end
    let vcb = vecmin(ca - v(g{$stage}p))
    if vcb < folder_vcb_min_v
      let folder_vcb_min_v = vcb
      set folder_vcb_at = "xt{$m}.q{$i}a"
    end
    let vcb = vecmin(cb - v(g{$stage}n))
    if vcb < folder_vcb_min_v
      let folder_vcb_min_v = vcb
      set folder_vcb_at = "xt{$m}.q{$i}b"
    end
  end
end

* include the bias cell's npn
let block_vce_max_v = vce_max_v
print block_vce_max_v
echo highest VCE of the folders and the combiner in $vce_max_at
let vce = vecmax(v(iref) - v(xbias.cr1))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xbias.qr1d"
end
foreach k 1 2 3 4
  let vce = vecmax(v(xbias.cr1) - v(xbias.er1_{$k}))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_max_at = "xbias.qr1_{$k}"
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
let vce = vecmax(v(xbias.irl) - v(xbias.cr2))
if vce > vce_max_v
  let vce_max_v = vce
  set vce_max_at = "xbias.qr2d"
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

print vce_max_v
echo highest VCE of every npn in $vce_max_at
print tail_vce_min_v
echo least tail VCE in $tail_at
print combiner_vcb_min_v
echo least combiner VCB in $combiner_vcb_at
print folder_vcb_min_v
echo least folder VCB in $folder_vcb_at

* report the currents and levels at mid-scale
echo reading the operating point at 0 V
op
let folder_current_ua = 1e6 * i(vsupply_t0)
let combiner_current_ua = 1e6 * i(vsupply_c0)
let folder_cm_drop_v = v(avdd) - v(xt0.ld)
let folder_output_cm_v = (v(t0p) + v(t0n)) / 2
let combiner_output_cm_v = (v(c0p) + v(c0n)) / 2
print folder_current_ua combiner_current_ua folder_cm_drop_v folder_output_cm_v combiner_output_cm_v
print v(vbh) v(xt0.et0) v(xc0.et0)
.endc

.end
