Comparator8: decisions at 0.5 LSB, output delay, supply current and headroom

* options
* itl2 = 500: with the inputs 0.5 V under AVDD the operating point at tt failed by every
* stepping method (singular at xbias.irl); with 500 Newton iterations a gmin step it
* converges and gives the figures of the inputs 0.45 V under AVDD to 0.1 ps. A 1 Tohm node
* shunt converged too, but into another latch state, 27 ps off in the delay
* (doc/notes/slif8-operating-point-shunt.md).
.option method=gear reltol=1e-4 klu itl2=500
* inputs 0.5 V under AVDD, where the combiners' 1.33k loads hold the ring taps
.param vcm={vdd-0.5}

* supplies, the comparator under test on its own
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavdd_dut avdd_dut 0 {vdd}
vdvdd_dut dvdd_dut 0 {dvdd}

* make IREF as a bandgap voltage over rppd and feed the bias lines
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_sense 0 rppd w=2u l=92u
vbandgap_sense bandgap_sense 0 0
fref 0 iref vbandgap_sense 1
ciref iref 0 0.5p
* REFT takes only bias8's cascode divider here, since no ladder is built.
vreft reft 0 1.66875
xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias8

* step pacer
* A capacitor apart from the circuit whose charge follows an 8 ps wide bump 35 ps into
* every clock edge, as in SLIF's comparator bench (doc/notes/transient-step-study.md).
bpace pace 0 v = exp(-pow((time - 1n - 2.5n * floor((time - 1n) / 2.5n) - 35p) / 8p, 2))
cpace pace 0 0.1p

* external clock through 50 ohm a side
vclkp clkp_source 0 pulse(1.45 1.75 1n 50p 50p 2.45n 5n)
vclkn clkn_source 0 pulse(1.75 1.45 1n 50p 50p 2.45n 5n)
rclkp clkp_source clkinp 50
rclkn clkn_source clkinn 50
xclock clkinp clkinn ckp0 ckn0 ckp1 ckn1 dclk avdd dvdd vbh 0 clock_buffer8
cdclk dclk 0 50f

* ring tap input, one differential step a cycle during the track phase
* Cycles carry +8, -8, +150, -8, +8, -150, +8, -8 mV, so every decision toggles the output.
vinp inp_source 0 pwl(0 {vcm+4m} 3.5n {vcm+4m} 3.6n {vcm-4m} 8.5n {vcm-4m} 8.6n {vcm+75m} 13.5n {vcm+75m} 13.6n {vcm-4m} 18.5n {vcm-4m} 18.6n {vcm+4m} 23.5n {vcm+4m} 23.6n {vcm-75m} 28.5n {vcm-75m} 28.6n {vcm+4m} 33.5n {vcm+4m} 33.6n {vcm-4m} 38.5n {vcm-4m})
vinn inn_source 0 pwl(0 {vcm-4m} 3.5n {vcm-4m} 3.6n {vcm+4m} 8.5n {vcm+4m} 8.6n {vcm-75m} 13.5n {vcm-75m} 13.6n {vcm+4m} 18.5n {vcm+4m} 18.6n {vcm-4m} 23.5n {vcm-4m} 23.6n {vcm+75m} 28.5n {vcm+75m} 28.6n {vcm-4m} 33.5n {vcm-4m} 33.6n {vcm+4m} 38.5n {vcm+4m})
rinp inp_source inp 1.4k
rinn inn_source inn 1.4k

* comparator under test and its estimated encoder load
xdut inp inn ckp0 ckn0 out avdd_dut dvdd_dut vbh 0 comparator8
cout out 0 10f

* the other 39 comparators on the two clock lines, as in SLIF8
vload_inp load_inp 0 {vcm+4m}
vload_inn load_inn 0 {vcm-4m}
xload1 load_inp load_inn ckp0 ckn0 load_out1 avdd dvdd vbh 0 comparator8
xload2 load_inp load_inn ckp0 ckn0 load_out2 avdd dvdd vbh 0 comparator8
xload3 load_inp load_inn ckp0 ckn0 load_out3 avdd dvdd vbh 0 comparator8
xload4 load_inp load_inn ckp0 ckn0 load_out4 avdd dvdd vbh 0 comparator8
xload5 load_inp load_inn ckp0 ckn0 load_out5 avdd dvdd vbh 0 comparator8
xload6 load_inp load_inn ckp0 ckn0 load_out6 avdd dvdd vbh 0 comparator8
xload7 load_inp load_inn ckp0 ckn0 load_out7 avdd dvdd vbh 0 comparator8
xload8 load_inp load_inn ckp0 ckn0 load_out8 avdd dvdd vbh 0 comparator8
xload9 load_inp load_inn ckp0 ckn0 load_out9 avdd dvdd vbh 0 comparator8
xload10 load_inp load_inn ckp0 ckn0 load_out10 avdd dvdd vbh 0 comparator8
xload11 load_inp load_inn ckp0 ckn0 load_out11 avdd dvdd vbh 0 comparator8
xload12 load_inp load_inn ckp0 ckn0 load_out12 avdd dvdd vbh 0 comparator8
xload13 load_inp load_inn ckp0 ckn0 load_out13 avdd dvdd vbh 0 comparator8
xload14 load_inp load_inn ckp0 ckn0 load_out14 avdd dvdd vbh 0 comparator8
xload15 load_inp load_inn ckp0 ckn0 load_out15 avdd dvdd vbh 0 comparator8
xload16 load_inp load_inn ckp0 ckn0 load_out16 avdd dvdd vbh 0 comparator8
xload17 load_inp load_inn ckp0 ckn0 load_out17 avdd dvdd vbh 0 comparator8
xload18 load_inp load_inn ckp0 ckn0 load_out18 avdd dvdd vbh 0 comparator8
xload19 load_inp load_inn ckp0 ckn0 load_out19 avdd dvdd vbh 0 comparator8
xload20 load_inp load_inn ckp1 ckn1 load_out20 avdd dvdd vbh 0 comparator8
xload21 load_inp load_inn ckp1 ckn1 load_out21 avdd dvdd vbh 0 comparator8
xload22 load_inp load_inn ckp1 ckn1 load_out22 avdd dvdd vbh 0 comparator8
xload23 load_inp load_inn ckp1 ckn1 load_out23 avdd dvdd vbh 0 comparator8
xload24 load_inp load_inn ckp1 ckn1 load_out24 avdd dvdd vbh 0 comparator8
xload25 load_inp load_inn ckp1 ckn1 load_out25 avdd dvdd vbh 0 comparator8
xload26 load_inp load_inn ckp1 ckn1 load_out26 avdd dvdd vbh 0 comparator8
xload27 load_inp load_inn ckp1 ckn1 load_out27 avdd dvdd vbh 0 comparator8
xload28 load_inp load_inn ckp1 ckn1 load_out28 avdd dvdd vbh 0 comparator8
xload29 load_inp load_inn ckp1 ckn1 load_out29 avdd dvdd vbh 0 comparator8
xload30 load_inp load_inn ckp1 ckn1 load_out30 avdd dvdd vbh 0 comparator8
xload31 load_inp load_inn ckp1 ckn1 load_out31 avdd dvdd vbh 0 comparator8
xcoarse0 load_inp load_inn ckp1 ckn1 coarse_out0 avdd dvdd vbh 0 comparator
xcoarse1 load_inp load_inn ckp1 ckn1 coarse_out1 avdd dvdd vbh 0 comparator
xcoarse2 load_inp load_inn ckp1 ckn1 coarse_out2 avdd dvdd vbh 0 comparator
xcoarse3 load_inp load_inn ckp1 ckn1 coarse_out3 avdd dvdd vbh 0 comparator
xcoarse4 load_inp load_inn ckp1 ckn1 coarse_out4 avdd dvdd vbh 0 comparator
xcoarse5 load_inp load_inn ckp1 ckn1 coarse_out5 avdd dvdd vbh 0 comparator
xcoarse6 load_inp load_inn ckp1 ckn1 coarse_out6 avdd dvdd vbh 0 comparator
xcoarse7 load_inp load_inn ckp1 ckn1 coarse_out7 avdd dvdd vbh 0 comparator

.control

* save the npn terminals and the probes
save avdd ckn0 ckn1 ckp0 ckp1 vbh xclock.xa.de xclock.xa.dn xclock.xa.dp xclock.xa.dr xclock.xa.gc xclock.xa.ge xclock.xa.gr xclock.xa.rcn xclock.xa.rcp xclock.xa.re xclock.xa.rn xclock.xa.rp xclock.xa.rr xclock.xb.de xclock.xb.dn xclock.xb.dp xclock.xb.dr xclock.xb.gc xclock.xb.ge xclock.xb.gr xclock.xb.rcn xclock.xb.rcp xclock.xb.re xclock.xb.rn xclock.xb.rp xclock.xb.rr
save inp inn load_inp load_inn out avdd avdd_dut dvdd_dut vbh ckp0 ckn0 ckp1 ckn1 xdut.y
foreach inst xdut xload1 xload2 xload3 xload4 xload5 xload6 xload7 xload8 xload9 xload10 xload11 xload12 xload13 xload14 xload15 xload16 xload17 xload18 xload19 xload20 xload21 xload22 xload23 xload24 xload25 xload26 xload27 xload28 xload29 xload30 xload31
  save {$inst}.fn {$inst}.fp {$inst}.ga {$inst}.le {$inst}.lr {$inst}.ml {$inst}.mn {$inst}.mp {$inst}.mr {$inst}.ms {$inst}.mt {$inst}.pc {$inst}.pe {$inst}.pn {$inst}.pp {$inst}.pt {$inst}.sl {$inst}.sn {$inst}.sp {$inst}.sr {$inst}.ss {$inst}.st
end
foreach inst xcoarse0 xcoarse1 xcoarse2 xcoarse3 xcoarse4 xcoarse5 xcoarse6 xcoarse7
  save {$inst}.fn {$inst}.fp {$inst}.ga {$inst}.le {$inst}.lr {$inst}.ml {$inst}.mn {$inst}.mp {$inst}.mr {$inst}.ms {$inst}.mt {$inst}.pe {$inst}.pn {$inst}.pp {$inst}.pt {$inst}.sl {$inst}.sn {$inst}.sp {$inst}.sr {$inst}.ss {$inst}.st
end
save @vavdd_dut[i] @vdvdd_dut[i]

echo running the transient
tran 20p 42n

* decisions one ns after each sampling edge and at the next edge
echo checking the decisions
let expected = vector(8)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let expected[6] = 1
let expected[7] = 0
let half = 0.5 * mean(v(dvdd_dut))
let errors = 0
let delay_ns = 0
let k = 0
while k < 8
  let edge = k + 1
  meas tran t_edge when v(ckp0)=v(ckn0) rise=$&edge
  let t_early = t_edge + 1n
  let t_late = t_edge + 5n
  meas tran out_early find v(out) at=$&t_early
  meas tran out_late find v(out) at=$&t_late
  let want = expected[k]
  let early = 0
  if out_early gt half
    let early = 1
  end
  let late = 0
  if out_late gt half
    let late = 1
  end
  if early ne want
    let errors = errors + 1
  end
  if late ne want
    let errors = errors + 1
  end
  if k gt 0
    meas tran t_out when v(out)=$&half cross=1 from=$&t_edge
    let delay = (t_out - t_edge) * 1e9
    echo cycle $&k delay $&delay ns
    if delay gt delay_ns
      let delay_ns = delay
    end
  end
  let k = k + 1
end
meas tran out_high_v max v(out) from=6n to=42n
meas tran out_low_v min v(out) from=6n to=42n

* highest gate voltage on the 1.2 V devices
meas tran lv_gate_max_v max v(xdut.y) from=1n to=42n

* supply currents of the comparator under test over six cycles
meas tran iavdd avg @vavdd_dut[i] from=11n to=41n
meas tran idvdd avg @vdvdd_dut[i] from=11n to=41n
let iavdd_ma = -iavdd * 1e3
let idvdd_ua = -idvdd * 1e6

* largest collector-emitter voltage of every npn in the comparators and clock buffer
* bias8 only feeds VBH here. Its VBL follower carries none of the stage tails that it
* drives in SLIF8, so its VCE is left out.
echo scanning the collector-emitter voltages
let vce_max_v = 0
set vce_at = none
set collector = ( xclock.xa.rcn xclock.xa.rcp xclock.xa.re xclock.xa.rn xclock.xa.rp xclock.xa.dn xclock.xa.dp xclock.xa.de avdd avdd xclock.xa.gc ckn0 xclock.xa.ge xclock.xb.rcn xclock.xb.rcp xclock.xb.re xclock.xb.rn xclock.xb.rp xclock.xb.dn xclock.xb.dp xclock.xb.de avdd avdd xclock.xb.gc ckn1 xclock.xb.ge )
set emitter = ( xclock.xa.re xclock.xa.re xclock.xa.rr xclock.xa.rcn xclock.xa.rcp xclock.xa.de xclock.xa.de xclock.xa.dr ckp0 ckn0 xclock.xa.ge xclock.xa.ge xclock.xa.gr xclock.xb.re xclock.xb.re xclock.xb.rr xclock.xb.rcn xclock.xb.rcp xclock.xb.de xclock.xb.de xclock.xb.dr ckp1 ckn1 xclock.xb.ge xclock.xb.ge xclock.xb.gr )
let k = 1
while k <= 26
  set c = $collector[$&k]
  set e = $emitter[$&k]
  let vce = vecmax(v($c) - v($e))
  if vce gt vce_max_v
    let vce_max_v = vce
    set vce_at = $c
  end
  let k = k + 1
end
set collector = ( pn pp pc mn mp mn mp mt ml ms sn sp sn sp st sl ss ga fp le )
set emitter = ( pe pe pt mt mt ml ml ms ms mr st st sl sl ss ss sr le le lr )
foreach inst xdut xload1 xload2 xload3 xload4 xload5 xload6 xload7 xload8 xload9 xload10 xload11 xload12 xload13 xload14 xload15 xload16 xload17 xload18 xload19 xload20 xload21 xload22 xload23 xload24 xload25 xload26 xload27 xload28 xload29 xload30 xload31
  let k = 1
  while k <= 20
    set c = $collector[$&k]
    set e = $emitter[$&k]
    let vce = vecmax(v({$inst}.$c) - v({$inst}.$e))
    if vce gt vce_max_v
      let vce_max_v = vce
      set vce_at = {$inst}.$c
    end
    let k = k + 1
  end
end
set collector = ( pn pp pe mn mp mn mp mt ml ms sn sp sn sp st sl ss ga fp le )
set emitter = ( pe pe pt mt mt ml ml ms ms mr st st sl sl ss ss sr le le lr )
foreach inst xcoarse0 xcoarse1 xcoarse2 xcoarse3 xcoarse4 xcoarse5 xcoarse6 xcoarse7
  let k = 1
  while k <= 20
    set c = $collector[$&k]
    set e = $emitter[$&k]
    let vce = vecmax(v({$inst}.$c) - v({$inst}.$e))
    if vce gt vce_max_v
      let vce_max_v = vce
      set vce_at = {$inst}.$c
    end
    let k = k + 1
  end
end
* the followers on AVDD and the dummies from the outputs to the inputs
foreach follower fn fp
  let vce = vecmax(v(avdd_dut) - v(xdut.$follower))
  if vce gt vce_max_v
    let vce_max_v = vce
    set vce_at = xdut.$follower
  end
end
foreach inst xload1 xload2 xload3 xload4 xload5 xload6 xload7 xload8 xload9 xload10 xload11 xload12 xload13 xload14 xload15 xload16 xload17 xload18 xload19 xload20 xload21 xload22 xload23 xload24 xload25 xload26 xload27 xload28 xload29 xload30 xload31 xcoarse0 xcoarse1 xcoarse2 xcoarse3 xcoarse4 xcoarse5 xcoarse6 xcoarse7
  foreach follower fn fp
    let vce = vecmax(v(avdd) - v({$inst}.$follower))
    if vce gt vce_max_v
      let vce_max_v = vce
      set vce_at = {$inst}.$follower
    end
  end
end
let vce = vecmax(v(xdut.pp) - v(inp))
if vce gt vce_max_v
  let vce_max_v = vce
end
let vce = vecmax(v(xdut.pn) - v(inn))
if vce gt vce_max_v
  let vce_max_v = vce
end
echo highest collector-emitter voltage with the collector on $vce_at

* largest forward base-collector voltage in the comparator under test
* Held under 0.4 V, the edge of saturation that the project takes, at 2.3 V and -20 C.
echo scanning the base-collector voltages
let vbc_max_v = -10
set vbc_device = none
set base = ( inp inn inp inn vbh xdut.pp xdut.pn xdut.mp xdut.mn ckn0 ckp0 vbh xdut.mp xdut.mn xdut.sp xdut.sn ckp0 ckn0 vbh xdut.sn xdut.sp xdut.fn vbh )
set collector = ( xdut.pn xdut.pp xdut.pp xdut.pn xdut.pc xdut.mn xdut.mp xdut.mn xdut.mp xdut.mt xdut.ml xdut.ms xdut.sn xdut.sp xdut.sn xdut.sp xdut.st xdut.sl xdut.ss avdd_dut avdd_dut xdut.ga xdut.le )
set device = ( xqp1_1 xqp2_1 xqn1_1 xqn2_1 xqp3 xqm1_1 xqm2_1 xqm3 xqm4 xqm5 xqm6 xqm7 xqs1 xqs2 xqs3 xqs4 xqs5 xqs6 xqs7 xqf1 xqf2 xqa xql )
let k = 1
while k <= 23
  set b = $base[$&k]
  set c = $collector[$&k]
  let vbc = vecmax(v($b) - v($c))
  echo base-collector $device[$&k] $&vbc V
  if vbc gt vbc_max_v
    let vbc_max_v = vbc
    set vbc_device = $device[$&k]
  end
  let k = k + 1
end
echo highest base-collector voltage on xdut.$vbc_device

* figures
print errors delay_ns out_high_v out_low_v lv_gate_max_v
print iavdd_ma idvdd_ua vce_max_v vbc_max_v
.endc

.end
