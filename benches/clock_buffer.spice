Clock buffer: 21 comparator clock loads and the encoder clock

* options
.option method=gear reltol=1e-4 klu
.param tclk=5n
.param vcm={vdd-0.5}

* supplies, the clock buffer on its own sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavdd_clk avdd_clk 0 {vdd}
vdvdd_clk dvdd_clk 0 {dvdd}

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
vclkp clkp_source 0 pulse(1.45 1.75 1n 50p 50p {tclk/2-50p} {tclk})
vclkn clkn_source 0 pulse(1.75 1.45 1n 50p 50p {tclk/2-50p} {tclk})
rclkp clkp_source clkinp 50
rclkn clkn_source clkinn 50

* buffer under test
xclock clkinp clkinn ckp ckn dclk avdd_clk dvdd_clk vbh 0 clock_buffer

* estimated encoder clock load
cdclk dclk 0 50f

* comparator loads, inputs toggling by 15 mV through the ring's 1.4k
vinp inp_source 0 pulse({vcm+7.5m} {vcm-7.5m} 3.5n 100p 100p {tclk-100p} {2*tclk})
vinn inn_source 0 pulse({vcm-7.5m} {vcm+7.5m} 3.5n 100p 100p {tclk-100p} {2*tclk})
rinp0 inp_source inp0 1.4k
rinn0 inn_source inn0 1.4k
xc0 inp0 inn0 ckp ckn out0 avdd dvdd vbh 0 comparator
cout0 out0 0 10f
rinp1 inp_source inp1 1.4k
rinn1 inn_source inn1 1.4k
xc1 inp1 inn1 ckp ckn out1 avdd dvdd vbh 0 comparator
cout1 out1 0 10f
rinp2 inp_source inp2 1.4k
rinn2 inn_source inn2 1.4k
xc2 inp2 inn2 ckp ckn out2 avdd dvdd vbh 0 comparator
cout2 out2 0 10f
rinp3 inp_source inp3 1.4k
rinn3 inn_source inn3 1.4k
xc3 inp3 inn3 ckp ckn out3 avdd dvdd vbh 0 comparator
cout3 out3 0 10f
rinp4 inp_source inp4 1.4k
rinn4 inn_source inn4 1.4k
xc4 inp4 inn4 ckp ckn out4 avdd dvdd vbh 0 comparator
cout4 out4 0 10f
rinp5 inp_source inp5 1.4k
rinn5 inn_source inn5 1.4k
xc5 inp5 inn5 ckp ckn out5 avdd dvdd vbh 0 comparator
cout5 out5 0 10f
rinp6 inp_source inp6 1.4k
rinn6 inn_source inn6 1.4k
xc6 inp6 inn6 ckp ckn out6 avdd dvdd vbh 0 comparator
cout6 out6 0 10f
rinp7 inp_source inp7 1.4k
rinn7 inn_source inn7 1.4k
xc7 inp7 inn7 ckp ckn out7 avdd dvdd vbh 0 comparator
cout7 out7 0 10f
rinp8 inp_source inp8 1.4k
rinn8 inn_source inn8 1.4k
xc8 inp8 inn8 ckp ckn out8 avdd dvdd vbh 0 comparator
cout8 out8 0 10f
rinp9 inp_source inp9 1.4k
rinn9 inn_source inn9 1.4k
xc9 inp9 inn9 ckp ckn out9 avdd dvdd vbh 0 comparator
cout9 out9 0 10f
rinp10 inp_source inp10 1.4k
rinn10 inn_source inn10 1.4k
xc10 inp10 inn10 ckp ckn out10 avdd dvdd vbh 0 comparator
cout10 out10 0 10f
rinp11 inp_source inp11 1.4k
rinn11 inn_source inn11 1.4k
xc11 inp11 inn11 ckp ckn out11 avdd dvdd vbh 0 comparator
cout11 out11 0 10f
rinp12 inp_source inp12 1.4k
rinn12 inn_source inn12 1.4k
xc12 inp12 inn12 ckp ckn out12 avdd dvdd vbh 0 comparator
cout12 out12 0 10f
rinp13 inp_source inp13 1.4k
rinn13 inn_source inn13 1.4k
xc13 inp13 inn13 ckp ckn out13 avdd dvdd vbh 0 comparator
cout13 out13 0 10f
rinp14 inp_source inp14 1.4k
rinn14 inn_source inn14 1.4k
xc14 inp14 inn14 ckp ckn out14 avdd dvdd vbh 0 comparator
cout14 out14 0 10f
rinp15 inp_source inp15 1.4k
rinn15 inn_source inn15 1.4k
xc15 inp15 inn15 ckp ckn out15 avdd dvdd vbh 0 comparator
cout15 out15 0 10f
rinp16 inp_source inp16 1.4k
rinn16 inn_source inn16 1.4k
xc16 inp16 inn16 ckp ckn out16 avdd dvdd vbh 0 comparator
cout16 out16 0 10f
rinp17 inp_source inp17 1.4k
rinn17 inn_source inn17 1.4k
xc17 inp17 inn17 ckp ckn out17 avdd dvdd vbh 0 comparator
cout17 out17 0 10f
rinp18 inp_source inp18 1.4k
rinn18 inn_source inn18 1.4k
xc18 inp18 inn18 ckp ckn out18 avdd dvdd vbh 0 comparator
cout18 out18 0 10f
rinp19 inp_source inp19 1.4k
rinn19 inn_source inn19 1.4k
xc19 inp19 inn19 ckp ckn out19 avdd dvdd vbh 0 comparator
cout19 out19 0 10f
rinp20 inp_source inp20 1.4k
rinn20 inn_source inn20 1.4k
xc20 inp20 inn20 ckp ckn out20 avdd dvdd vbh 0 comparator
cout20 out20 0 10f

.control

* save the npn terminals
save ckp ckn dclk clkinp clkinn dvdd_clk out0 ref_collector ref_emitter vbh_collector vbh avdd avdd_clk
save xclock.rcn xclock.rcp xclock.rn xclock.rp xclock.re xclock.rr xclock.dn xclock.dp xclock.de xclock.dr xclock.gc xclock.ge xclock.gr xclock.y xclock.z
foreach inst xc0 xc1 xc2 xc3 xc4 xc5 xc6 xc7 xc8 xc9 xc10 xc11 xc12 xc13 xc14 xc15 xc16 xc17 xc18 xc19 xc20
  save {$inst}.fp {$inst}.ga {$inst}.le {$inst}.lr {$inst}.ml {$inst}.mn {$inst}.mp {$inst}.mr {$inst}.ms {$inst}.mt {$inst}.pe {$inst}.pn {$inst}.pp {$inst}.pt {$inst}.sl {$inst}.sn {$inst}.sp {$inst}.sr {$inst}.ss {$inst}.st {$inst}.fn
end
save @vavdd_clk[i] @vdvdd_clk[i]

echo running the transient
tran 20p 41n

* largest collector-emitter voltage of every npn
echo scanning the collector-emitter voltages
let vce_max_v = 0
set collector = ( xclock.rcn xclock.rcp xclock.re xclock.rn xclock.rp xclock.dn xclock.dp xclock.de avdd_clk avdd_clk xclock.gc ckn xclock.ge ref_collector vbh_collector )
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
foreach inst xc0 xc1 xc2 xc3 xc4 xc5 xc6 xc7 xc8 xc9 xc10 xc11 xc12 xc13 xc14 xc15 xc16 xc17 xc18 xc19 xc20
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
  let vce = maximum(v(avdd) - v({$inst}.fn))
  if vce gt vce_max_v
    let vce_max_v = vce
  end
  let vce = maximum(v(avdd) - v({$inst}.fp))
  if vce gt vce_max_v
    let vce_max_v = vce
  end
end

* clock line levels over the last four cycles
echo measuring the clock lines
meas tran ckp_high_v max v(ckp) from=21n to=41n
meas tran ckp_low_v min v(ckp) from=21n to=41n
meas tran ckn_high_v max v(ckn) from=21n to=41n
meas tran ckn_low_v min v(ckn) from=21n to=41n
let ckp_swing_v = ckp_high_v - ckp_low_v
let ckn_swing_v = ckn_high_v - ckn_low_v
print ckp_swing_v ckn_swing_v

* clock line edges
let ck_10 = ckp_low_v + 0.1 * ckp_swing_v
let ck_90 = ckp_low_v + 0.9 * ckp_swing_v
meas tran ckp_t10 when v(ckp)=ck_10 rise=5
meas tran ckp_t90 when v(ckp)=ck_90 rise=5
meas tran ckn_t90 when v(ckn)=ck_90 fall=5
meas tran ckn_t10 when v(ckn)=ck_10 fall=5
let ckp_rise_ps = (ckp_t90 - ckp_t10) * 1e12
let ckn_fall_ps = (ckn_t10 - ckn_t90) * 1e12
print ckp_rise_ps ckn_fall_ps

* delays from the external clock crossing
meas tran clkin_rise when v(clkinp)=v(clkinn) rise=5
meas tran clkin_fall when v(clkinp)=v(clkinn) fall=5
meas tran ck_rise when v(ckp)=v(ckn) rise=5
let dclk_half = 0.5 * mean(v(dvdd_clk))
meas tran dclk_rise when v(dclk)=dclk_half rise=5
meas tran dclk_fall when v(dclk)=dclk_half fall=5
let ck_delay_ns = (ck_rise - clkin_rise) * 1e9
let dclk_delay_ns = (dclk_rise - clkin_rise) * 1e9
let dclk_fall_delay_ns = (dclk_fall - clkin_fall) * 1e9
let dclk_duty = (dclk_fall - dclk_rise) / 5n
print ck_delay_ns dclk_delay_ns dclk_fall_delay_ns dclk_duty
meas tran dclk_high_v max v(dclk) from=21n to=41n
meas tran dclk_low_v min v(dclk) from=21n to=41n

* highest gate voltage on the 1.2 V devices
meas tran lv_gate_max_v max v(xclock.y) from=1n to=41n

* supply currents over four cycles
meas tran iavdd avg @vavdd_clk[i] from=21n to=41n
meas tran idvdd avg @vdvdd_clk[i] from=21n to=41n
let iavdd_ma = -iavdd * 1e3
let idvdd_ma = -idvdd * 1e3

* figures
print ckp_high_v ckp_low_v ckn_high_v ckn_low_v dclk_high_v dclk_low_v lv_gate_max_v
print iavdd_ma idvdd_ma vce_max_v
.endc

.end

