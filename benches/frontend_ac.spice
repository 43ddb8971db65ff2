Front-end bandwidth and delay

* set the solver
* With the cascoded clock receiver the coarse path's operating point at -100 mV failed at
* fast through every fallback. A 10 Gohm shunt on every node, as frontend_dc has, lets it
* converge by gmin stepping, and draws at most 0.3 nA a node.
.option klu rshunt=1e10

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

* drive the input differentially through 50 ohm a side
* VD and the 50 ohm resistors stand for the receiver that drives the input pins.
vcm cm 0 {vcm}
vd diff 0 dc -0.025 ac 1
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
xcoarse vinp vinn reft lt2 lt6 lt10 lt14 lt16 c24p c24n c40p c40n wp wn qbotp qbotn qtopp qtopn vbl vbh vcas avdd 0 coarse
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

* load the coarse and overrange outputs with their comparators
xcmp24 c24p c24n ckp ckn c24 avdd dvdd vbh 0 comparator
xcmp40 c40p c40n ckp ckn c40 avdd dvdd vbh 0 comparator
xcmpw wp wn ckp ckn w avdd dvdd vbh 0 comparator
xcmplo qbotp qbotn ckp ckn clo avdd dvdd vbh 0 comparator
xcmphi qtopp qtopn ckp ckn chi avdd dvdd vbh 0 comparator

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
.nodeset v(xcmp24.sn)={vdd - 0.25} v(xcmp24.sp)={vdd}
.nodeset v(xcmp40.sn)={vdd - 0.25} v(xcmp40.sp)={vdd}
.nodeset v(xcmpw.sn)={vdd - 0.25} v(xcmpw.sp)={vdd}
.nodeset v(xcmplo.sn)={vdd - 0.25} v(xcmplo.sp)={vdd}
.nodeset v(xcmphi.sn)={vdd - 0.25} v(xcmphi.sp)={vdd}

* start the ladder taps at their nominal levels
* At fast the coarse path's operating point at -100 mV failed through every fallback
* ('Transient op failed, timestep too small') until the taps were given their levels,
* 25 mV a segment below REFT, as the starting guess.
.nodeset v(lt1)={reft - 0.025} v(lt2)={reft - 0.050} v(lt3)={reft - 0.075} v(lt4)={reft - 0.100} v(lt5)={reft - 0.125} v(lt6)={reft - 0.150} v(lt7)={reft - 0.175} v(lt8)={reft - 0.200} v(lt9)={reft - 0.225} v(lt10)={reft - 0.250} v(lt11)={reft - 0.275} v(lt12)={reft - 0.300} v(lt13)={reft - 0.325} v(lt14)={reft - 0.350} v(lt15)={reft - 0.375} v(lt16)={reft - 0.400}

* start the clock buffer at its levels for the held clock
* At fast the fine path's operating point failed every fallback with the cascoded receiver,
* and converged once the clock buffer had these starting levels, as frontend_dc has.
.nodeset v(xclock.rc)={vdd - 0.11} v(xclock.rt)={vdd - 0.22} v(xclock.rn)={vdd - 0.25} v(xclock.rp)={vdd - 0.49} v(xclock.rcn)={vdd - 0.87} v(xclock.rcp)={vdd - 0.94} v(xclock.re)=0.95 v(xclock.dn)={vdd} v(xclock.dp)={vdd - 0.30} v(xclock.de)={vdd - 1.08} v(ckp)={vdd - 1.10} v(ckn)={vdd - 0.82}

.control
save v(t12) v(t28) v(c24p) v(c24n)

* run the fine path at the -25 mV crossing
* G7 makes this crossing through folder FD, which drives ring taps 12 and 28
* directly, so fine signal 12 carries it.
echo running the fine path at -25 mV
ac dec 40 10e6 20e9
let fine = v(t12) - v(t28)
let gain = mag(fine)
let phase = cph(fine)

* find the -3 dB point against the 10 MHz gain
let gain_3db = gain[0] / sqrt(2)
meas ac bw_hz when gain=$&gain_3db fall=1
let bw_ghz = bw_hz / 1e9
print bw_ghz

* take the group delay at 100 MHz, point 40 of the sweep, from its neighbours
let f = real(frequency)
let delay_ps = -1e12 * (phase[41] - phase[39]) / (2 * pi * (f[41] - f[39]))
print delay_ps
set fine_delay_ps = $&delay_ps

* run the coarse path at its -100 mV threshold
echo running the coarse path to C24 at -100 mV
alter vd dc = -0.1
ac dec 40 10e6 20e9
let coarse = v(c24p) - v(c24n)
let coarse_gain = mag(coarse)
let coarse_phase = cph(coarse)
let coarse_gain_3db = coarse_gain[0] / sqrt(2)
meas ac coarse_bw_hz when coarse_gain=$&coarse_gain_3db fall=1
let coarse_bw_ghz = coarse_bw_hz / 1e9
print coarse_bw_ghz
let f = real(frequency)
let coarse_delay_ps = -1e12 * (coarse_phase[41] - coarse_phase[39]) / (2 * pi * (f[41] - f[39]))
print coarse_delay_ps

* compare the two delays
* The difference is printed as a magnitude, since either path may lead.
let coarse_delay_diff_ps = abs(coarse_delay_ps - $fine_delay_ps)
print coarse_delay_diff_ps
.endc

.end
