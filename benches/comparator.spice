Comparator: decisions at 0.5 LSB, output delay and supply currents

* options
.option method=gear reltol=1e-4 klu
.param vcm={vdd-0.5}

* supplies, the comparator under test on its own sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavdd_dut avdd_dut 0 {vdd}
vdvdd_dut dvdd_dut 0 {dvdd}

* reference current, a bandgap voltage over rppd
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_sense 0 rppd w=1u l=45.88u
vbandgap_sense bandgap_sense 0 0
fref avdd ref vbandgap_sense 1

* VBH line as the bias block makes it
xrref_collector ref ref_collector 0 rppd w=1u l=15.1u
xqref ref_collector vbh ref_emitter 0 npn13G2 Nx=1
xrref ref_emitter 0 0 rppd w=1u l=13.19u
xqvbh vbh_collector ref vbh 0 npn13G2 Nx=1
xrvbh avdd vbh_collector 0 rppd w=1u l=22.8u
xrbleed vbh 0 0 rppd w=1u l=76.65u

* step pacer
* A capacitor apart from the circuit whose charge follows an 8 ps wide bump 35 ps into
* every clock edge, so that the step stays near a picosecond through the clock driver's
* 10 ps VCE peak (doc/notes/transient-step-study.md).
bpace pace 0 v = exp(-pow((time - 1n - 2.5n * floor((time - 1n) / 2.5n) - 35p) / 8p, 2))
cpace pace 0 0.1p

* external clock through 50 ohm a side
vclkp clkp_source 0 pulse(1.45 1.75 1n 50p 50p 2.45n 5n)
vclkn clkn_source 0 pulse(1.75 1.45 1n 50p 50p 2.45n 5n)
rclkp clkp_source clkinp 50
rclkn clkn_source clkinn 50
xclock clkinp clkinn ckp ckn dclk avdd dvdd vbh 0 clock_buffer
cdclk dclk 0 50f

* ring tap input, one differential step a cycle during the track phase
* Cycles carry +15, -15, +150, -15, +15, -150, +15, -15 mV, so every decision toggles the output.
vinp inp_source 0 pwl(0 {vcm+7.5m} 3.5n {vcm+7.5m} 3.6n {vcm-7.5m} 8.5n {vcm-7.5m} 8.6n {vcm+75m} 13.5n {vcm+75m} 13.6n {vcm-7.5m} 18.5n {vcm-7.5m} 18.6n {vcm+7.5m} 23.5n {vcm+7.5m} 23.6n {vcm-75m} 28.5n {vcm-75m} 28.6n {vcm+7.5m} 33.5n {vcm+7.5m} 33.6n {vcm-7.5m})
vinn inn_source 0 pwl(0 {vcm-7.5m} 3.5n {vcm-7.5m} 3.6n {vcm+7.5m} 8.5n {vcm+7.5m} 8.6n {vcm-75m} 13.5n {vcm-75m} 13.6n {vcm+7.5m} 18.5n {vcm+7.5m} 18.6n {vcm-7.5m} 23.5n {vcm-7.5m} 23.6n {vcm+75m} 28.5n {vcm+75m} 28.6n {vcm-7.5m} 33.5n {vcm-7.5m} 33.6n {vcm+7.5m})
rinp inp_source inp 1.4k
rinn inn_source inn 1.4k

* comparator under test and its estimated encoder load
xdut inp inn ckp ckn out avdd_dut dvdd_dut vbh 0 comparator
cout out 0 10f

* the other 20 comparators on the clock lines
vload_inp load_inp 0 {vcm+7.5m}
vload_inn load_inn 0 {vcm-7.5m}
xload1 load_inp load_inn ckp ckn load_out1 avdd dvdd vbh 0 comparator
xload2 load_inp load_inn ckp ckn load_out2 avdd dvdd vbh 0 comparator
xload3 load_inp load_inn ckp ckn load_out3 avdd dvdd vbh 0 comparator
xload4 load_inp load_inn ckp ckn load_out4 avdd dvdd vbh 0 comparator
xload5 load_inp load_inn ckp ckn load_out5 avdd dvdd vbh 0 comparator
xload6 load_inp load_inn ckp ckn load_out6 avdd dvdd vbh 0 comparator
xload7 load_inp load_inn ckp ckn load_out7 avdd dvdd vbh 0 comparator
xload8 load_inp load_inn ckp ckn load_out8 avdd dvdd vbh 0 comparator
xload9 load_inp load_inn ckp ckn load_out9 avdd dvdd vbh 0 comparator
xload10 load_inp load_inn ckp ckn load_out10 avdd dvdd vbh 0 comparator
xload11 load_inp load_inn ckp ckn load_out11 avdd dvdd vbh 0 comparator
xload12 load_inp load_inn ckp ckn load_out12 avdd dvdd vbh 0 comparator
xload13 load_inp load_inn ckp ckn load_out13 avdd dvdd vbh 0 comparator
xload14 load_inp load_inn ckp ckn load_out14 avdd dvdd vbh 0 comparator
xload15 load_inp load_inn ckp ckn load_out15 avdd dvdd vbh 0 comparator
xload16 load_inp load_inn ckp ckn load_out16 avdd dvdd vbh 0 comparator
xload17 load_inp load_inn ckp ckn load_out17 avdd dvdd vbh 0 comparator
xload18 load_inp load_inn ckp ckn load_out18 avdd dvdd vbh 0 comparator
xload19 load_inp load_inn ckp ckn load_out19 avdd dvdd vbh 0 comparator
xload20 load_inp load_inn ckp ckn load_out20 avdd dvdd vbh 0 comparator

.control

* save the npn terminals and the probes
save ckp ckn clkinp clkinn inp inn out avdd avdd_dut dvdd_dut ref_collector ref_emitter vbh_collector vbh xdut.y
save xclock.rcn xclock.rcp xclock.rn xclock.rp xclock.re xclock.rr xclock.dn xclock.dp xclock.de xclock.dr xclock.gc xclock.ge xclock.gr
foreach inst xdut xload1 xload2 xload3 xload4 xload5 xload6 xload7 xload8 xload9 xload10 xload11 xload12 xload13 xload14 xload15 xload16 xload17 xload18 xload19 xload20
  save {$inst}.fp {$inst}.ga {$inst}.le {$inst}.lr {$inst}.ml {$inst}.mn {$inst}.mp {$inst}.mr {$inst}.ms {$inst}.mt {$inst}.pe {$inst}.pn {$inst}.pp {$inst}.pt {$inst}.sl {$inst}.sn {$inst}.sp {$inst}.sr {$inst}.ss {$inst}.st {$inst}.fn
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
  meas tran t_edge when v(ckp)=v(ckn) rise=$&edge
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
let resolved = 0
if errors eq 0
  let resolved = 1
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

* largest collector-emitter voltage of every npn
echo scanning the collector-emitter voltages
let vce_max_v = 0
set collector = ( xclock.rcn xclock.rcp xclock.re xclock.rn xclock.rp xclock.dn xclock.dp xclock.de avdd avdd xclock.gc ckn xclock.ge ref_collector vbh_collector )
set emitter = ( xclock.re xclock.re xclock.rr xclock.rcn xclock.rcp xclock.de xclock.de xclock.dr ckp ckn xclock.ge xclock.ge xclock.gr ref_emitter vbh )
let k = 1
while k <= 15
  set c = $collector[$&k]
  set e = $emitter[$&k]
  let vce = maximum(v($c) - v($e))
  if vce gt vce_max_v
    let vce_max_v = vce
  end
  let k = k + 1
end
set collector = ( pn pp pe mn mp mn mp mt ml ms sn sp sn sp st sl ss ga fp le )
set emitter = ( pe pe pt mt mt ml ml ms ms mr st st sl sl ss ss sr le le lr )
foreach inst xdut xload1 xload2 xload3 xload4 xload5 xload6 xload7 xload8 xload9 xload10 xload11 xload12 xload13 xload14 xload15 xload16 xload17 xload18 xload19 xload20
  let k = 1
  while k <= 20
    set c = $collector[$&k]
    set e = $emitter[$&k]
    let vce = maximum(v({$inst}.$c) - v({$inst}.$e))
    if vce gt vce_max_v
      let vce_max_v = vce
    end
    let k = k + 1
  end
end
foreach follower xdut.fn xdut.fp
  let vce = maximum(v(avdd_dut) - v($follower))
  if vce gt vce_max_v
    let vce_max_v = vce
  end
end
foreach follower xload1.fn xload1.fp xload2.fn xload2.fp xload3.fn xload3.fp xload4.fn xload4.fp xload5.fn xload5.fp xload6.fn xload6.fp xload7.fn xload7.fp xload8.fn xload8.fp xload9.fn xload9.fp xload10.fn xload10.fp xload11.fn xload11.fp xload12.fn xload12.fp xload13.fn xload13.fp xload14.fn xload14.fp xload15.fn xload15.fp xload16.fn xload16.fp xload17.fn xload17.fp xload18.fn xload18.fp xload19.fn xload19.fp xload20.fn xload20.fp
  let vce = maximum(v(avdd) - v($follower))
  if vce gt vce_max_v
    let vce_max_v = vce
  end
end

* figures
print errors resolved delay_ns out_high_v out_low_v lv_gate_max_v
print iavdd_ma idvdd_ua vce_max_v
.endc

.end
