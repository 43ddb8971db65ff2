Comparator8 offset at the tracking masters

* feed the supplies and IREF
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_sense 0 rppd w=2u l=92u
vbandgap_sense bandgap_sense 0 0
fref 0 iref vbandgap_sense 1
* REFT takes only bias8's cascode divider here, since no ladder is built.
vreft reft 0 1.66875
xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias8

* hold the clock with CLKP low, so every master tracks
vclkp clkp_source 0 1.45
vclkn clkn_source 0 1.75
rclkp clkp_source clkinp 50
rclkn clkn_source clkinn 50
xclock clkinp clkinn ckp ckn ckp1 ckn1 dclk avdd dvdd vbh 0 clock_buffer8

* drive each comparator from its own pair of ring taps
* The taps sit 0.5 V under AVDD, the drop of the combiners' 1.33k loads at 1.5 of their 250 uA tails. Base currents
* carry no mismatch in the kit, so the 1.4k source resistance moves no offset.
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
einp4 inp4_source cm diff 0 0.5
einn4 inn4_source cm diff 0 -0.5
rinp4 inp4_source inp4 1.4k
rinn4 inn4_source inn4 1.4k
einp5 inp5_source cm diff 0 0.5
einn5 inn5_source cm diff 0 -0.5
rinp5 inp5_source inp5 1.4k
rinn5 inn5_source inn5 1.4k
einp6 inp6_source cm diff 0 0.5
einn6 inn6_source cm diff 0 -0.5
rinp6 inp6_source inp6 1.4k
rinn6 inn6_source inn6 1.4k
einp7 inp7_source cm diff 0 0.5
einn7 inn7_source cm diff 0 -0.5
rinp7 inp7_source inp7 1.4k
rinn7 inn7_source inn7 1.4k

* comparator8 under test, unit by unit
xcmp0 inp0 inn0 ckp ckn out0 avdd dvdd vbh 0 comparator8_units
xcmp1 inp1 inn1 ckp ckn out1 avdd dvdd vbh 0 comparator8_units
xcmp2 inp2 inn2 ckp ckn out2 avdd dvdd vbh 0 comparator8_units
xcmp3 inp3 inn3 ckp ckn out3 avdd dvdd vbh 0 comparator8_units

* SLIF's comparator on the same inputs, for reference
xref0 inp4 inn4 ckp ckn out4 avdd dvdd vbh 0 comparator_units
xref1 inp5 inn5 ckp ckn out5 avdd dvdd vbh 0 comparator_units
xref2 inp6 inn6 ckp ckn out6 avdd dvdd vbh 0 comparator_units
xref3 inp7 inn7 ckp ckn out7 avdd dvdd vbh 0 comparator_units

.control
save v(xcmp0.mp) v(xcmp0.mn) v(xcmp1.mp) v(xcmp1.mn) v(xcmp2.mp) v(xcmp2.mn) v(xcmp3.mp) v(xcmp3.mn) v(xref0.mp) v(xref0.mn) v(xref1.mp) v(xref1.mn) v(xref2.mp) v(xref2.mn) v(xref3.mp) v(xref3.mn)

* sweep the input through every master's zero
* The masters only track here, so the figures leave out the offset that the latch adds
* while it regenerates.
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
  let master = v(xref{$j}.mp) - v(xref{$j}.mn)
  meas dc crossing when master=0 cross=1
  let offset = 1000 * crossing
  echo reference_offset_mv_$j = $&offset
  if $j eq 0
    echo reference_offset_mv = $&offset
  end
end
.endc

.end
