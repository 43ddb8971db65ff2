Input core stage crossings at DC

* set the solver
.option klu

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
vd diff 0 0
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5
rinp inp_source vinp 50
rinn inn_source vinn 50

* bias the core and load it with its folders
.include ../spice/bias.spice
.include ../spice/folder.spice
xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias
xcore vinp vinn reft lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n g6p g6n g7p g7n g8p g8n g9p g9n g10p g10n g11p g11n g12p g12n g13p g13n g14p g14n g15p g15n vbl vbh vcas avdd 0 input_core
xfa g0p g0n g4p g4n g8p g8n g12p g12n fap fan vcas vbh avdd 0 folder
xfb g1p g1n g5p g5n g9p g9n g13p g13n fbp fbn vcas vbh avdd 0 folder
xfc g2p g2n g6p g6n g10p g10n g14p g14n fcp fcn vcas vbh avdd 0 folder
xfd g3p g3n g7p g7n g11p g11n g15p g15n fdp fdn vcas vbh avdd 0 folder

.control
save v(diff) v(g0p) v(g0n) v(g1p) v(g1n) v(g2p) v(g2n) v(g3p) v(g3n) v(g4p) v(g4n) v(g5p) v(g5n) v(g6p) v(g6n) v(g7p) v(g7n) v(g8p) v(g8n) v(g9p) v(g9n) v(g10p) v(g10n) v(g11p) v(g11n) v(g12p) v(g12n) v(g13p) v(g13n) v(g14p) v(g14n) v(g15p) v(g15n)

* sweep the full scale and 5 % beyond in 2 mV steps
echo sweeping the input over +/-420 mV
dc vd -0.42 0.42 0.002

* find each stage's zero crossing
meas dc cross0 when v(g0p)=v(g0n) cross=1
meas dc cross1 when v(g1p)=v(g1n) cross=1
meas dc cross2 when v(g2p)=v(g2n) cross=1
meas dc cross3 when v(g3p)=v(g3n) cross=1
meas dc cross4 when v(g4p)=v(g4n) cross=1
meas dc cross5 when v(g5p)=v(g5n) cross=1
meas dc cross6 when v(g6p)=v(g6n) cross=1
meas dc cross7 when v(g7p)=v(g7n) cross=1
meas dc cross8 when v(g8p)=v(g8n) cross=1
meas dc cross9 when v(g9p)=v(g9n) cross=1
meas dc cross10 when v(g10p)=v(g10n) cross=1
meas dc cross11 when v(g11p)=v(g11n) cross=1
meas dc cross12 when v(g12p)=v(g12n) cross=1
meas dc cross13 when v(g13p)=v(g13n) cross=1
meas dc cross14 when v(g14p)=v(g14n) cross=1
meas dc cross15 when v(g15p)=v(g15n) cross=1
let crossing = vector(16)
let crossing[0] = cross0
let crossing[1] = cross1
let crossing[2] = cross2
let crossing[3] = cross3
let crossing[4] = cross4
let crossing[5] = cross5
let crossing[6] = cross6
let crossing[7] = cross7
let crossing[8] = cross8
let crossing[9] = cross9
let crossing[10] = cross10
let crossing[11] = cross11
let crossing[12] = cross12
let crossing[13] = cross13
let crossing[14] = cross14
let crossing[15] = cross15

* compare with the ideal (k - 7.5) x 50 mV and with the endpoint line
let stage = vector(16)
let ideal = (stage - 7.5) * 0.05
let crossing_error_ideal_mv = 1000 * vecmax(abs(crossing - ideal))
let line = crossing[0] + stage * (crossing[15] - crossing[0]) / 15
let crossing_error_lsb = vecmax(abs(crossing - line)) / 0.0125
let span_error_pct = 100 * ((crossing[15] - crossing[0]) / 0.75 - 1)
print crossing_error_lsb crossing_error_ideal_mv span_error_pct
.endc

.end
