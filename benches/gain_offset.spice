Gain-stage offset at G7

* set the solver
* A 10 Gohm shunt on every node lets sample 7's operating point converge, which failed
* without it. It draws at most 0.3 nA a node, far below the 115 uA tails. With it a thousand
* times weaker (1e13) the first sample at fast read its offset 0.0003 mV from the deck's
* (doc/notes/coarse-quad-keep-alive.md).
.option klu rshunt=1e10
* With the keep-alive resistors on the gain stages' collector nodes, CI's sample 9 lost its
* operating point, and it converged once those nodes started a Vbe under VCAS
* (doc/notes/vce-hard-overloads.md).
.nodeset v(xcore.sp0)={reft - 0.1} v(xcore.sn0)={reft - 0.1} v(xcore.sp1)={reft - 0.1} v(xcore.sn1)={reft - 0.1} v(xcore.sp2)={reft - 0.1} v(xcore.sn2)={reft - 0.1} v(xcore.sp3)={reft - 0.1} v(xcore.sn3)={reft - 0.1} v(xcore.sp4)={reft - 0.1} v(xcore.sn4)={reft - 0.1} v(xcore.sp5)={reft - 0.1} v(xcore.sn5)={reft - 0.1} v(xcore.sp6)={reft - 0.1} v(xcore.sn6)={reft - 0.1} v(xcore.sp7)={reft - 0.1} v(xcore.sn7)={reft - 0.1} v(xcore.sp8)={reft - 0.1} v(xcore.sn8)={reft - 0.1} v(xcore.sp9)={reft - 0.1} v(xcore.sn9)={reft - 0.1} v(xcore.sp10)={reft - 0.1} v(xcore.sn10)={reft - 0.1} v(xcore.sp11)={reft - 0.1} v(xcore.sn11)={reft - 0.1} v(xcore.sp12)={reft - 0.1} v(xcore.sn12)={reft - 0.1} v(xcore.sp13)={reft - 0.1} v(xcore.sn13)={reft - 0.1} v(xcore.sp14)={reft - 0.1} v(xcore.sn14)={reft - 0.1} v(xcore.sp15)={reft - 0.1} v(xcore.sn15)={reft - 0.1}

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

* drive the input through 50 ohm a side
vcm cm 0 {vcm}
vd diff 0 -0.025
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5
rinp inp_source vinp 50
rinn inn_source vinn 50

* build the input core with its folders
xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias
xcore vinp vinn reft lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n g7p g7n g8p g8n g9p g9n g10p g10n g11p g11n g12p g12n g13p g13n g14p g14n g15p g15n vbl vbh vcas avdd 0 input_core_units
xfa g0p g0n g4p g4n g8p g8n g12p g12n fap fan vcas vbh avdd 0 folder
xfb g1p g1n g5p g5n g9p g9n g13p g13n fbp fbn vcas vbh avdd 0 folder
xfc g2p g2n g6p g6n g10p g10n g14p g14n fcp fcn vcas vbh avdd 0 folder
xfd g3p g3n g7p g7n g11p g11n g15p g15n fdp fdn vcas vbh avdd 0 folder

.control
save v(diff) v(g7p) v(g7n) v(lt7) v(lt8)

* sweep 0.2 mV steps around the -25 mV crossing
* The 8 mV either side covers about ten sigma of the expected offset.
echo sweeping the G7 crossing
dc vd -0.033 -0.017 0.0002
let g7 = v(g7p) - v(g7n)
let taps = v(lt8) - v(lt7)

* refer the crossing to the tap difference it compares against
meas dc g7_cross when g7=0 cross=1
meas dc tap_difference find taps at=$&g7_cross
let offset_mv = 1000 * (g7_cross - tap_difference)
print offset_mv
.endc

.end
