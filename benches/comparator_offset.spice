Comparator offset at the tracking masters

* feed the supplies, REFT and the bias lines
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vreft reft_source 0 1.6375
rreft reft_source reft 2

* make IREF as a bandgap voltage over rppd
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_sense 0 rppd w=2u l=92u
vbandgap_sense bandgap_sense 0 0
fref 0 iref vbandgap_sense 1
xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias

* hold the clock with CLKP low, so every master tracks
vclkp clkp_source 0 1.45
vclkn clkn_source 0 1.75
rclkp clkp_source clkinp 50
rclkn clkn_source clkinn 50
xclock clkinp clkinn ckp ckn dclk avdd dvdd vbh 0 clock_buffer

* drive each comparator from its own pair of ring taps
* 1.4k a side is a ring tap's source resistance, and the taps sit at AVDD - 0.5 V.
.param vcm={vdd-0.5}
vcm cm 0 {vcm}
vd diff 0 0
einp0 inp0_source cm diff 0 0.5
einn0 inn0_source cm diff 0 -0.5
rinp0 inp0_source inp0 1.4k
rinn0 inn0_source inn0 1.4k
einp1 inp1_source cm diff 0 0.5
einn1 inn1_source cm diff 0 -0.5
rinp1 inp1_source inp1 1.4k
rinn1 inn1_source inn1 1.4k
einp2 inp2_source cm diff 0 0.5
einn2 inn2_source cm diff 0 -0.5
rinp2 inp2_source inp2 1.4k
rinn2 inn2_source inn2 1.4k
einp3 inp3_source cm diff 0 0.5
einn3 inn3_source cm diff 0 -0.5
rinp3 inp3_source inp3 1.4k
rinn3 inn3_source inn3 1.4k

* comparators under test, unit by unit
xcmp0 inp0 inn0 ckp ckn out0 avdd dvdd vbh 0 comparator_units
xcmp1 inp1 inn1 ckp ckn out1 avdd dvdd vbh 0 comparator_units
xcmp2 inp2 inn2 ckp ckn out2 avdd dvdd vbh 0 comparator_units
xcmp3 inp3 inn3 ckp ckn out3 avdd dvdd vbh 0 comparator_units

.control
save v(xcmp0.mp) v(xcmp0.mn) v(xcmp1.mp) v(xcmp1.mn) v(xcmp2.mp) v(xcmp2.mn) v(xcmp3.mp) v(xcmp3.mn)

* sweep the input through every master's zero
* The 15 mV either side covers about seven sigma of the expected offset. The masters only
* track here, so the figures leave out the offset that the latch adds while it regenerates.
echo sweeping the inputs
dc vd -0.015 0.015 0.0001

* refer each master's crossing to the source's open-circuit input
foreach j 0 1 2 3
  let master = v(xcmp{$j}.mp) - v(xcmp{$j}.mn)
  meas dc crossing when master=0 cross=1
  let offset = 1000 * crossing
  echo offset_mv_$j = $&offset
  if $j eq 0
    echo offset_mv = $&offset
  end
end
.endc

.end
