Front-end input-referred noise

* feed the supplies and the ladder top
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
.param reft = 1.6375 vcm = {reft - 0.1875}
vreft reft_s 0 {reft}
rreft reft_s reft 2

* make IREF as a bandgap voltage over rppd
vbg bg 0 1.2
xrext bg sense 0 rppd w=2u l=92u
vsense sense 0 0
firef 0 iref vsense 1
ciref iref 0 0.5p

* hold the clock with CLKP low, so every master tracks
vclkp clkp_s 0 1.45
vclkn clkn_s 0 1.75
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50

* drive the input differentially through 50 ohm a side
* The source resistors are the receiver's, so they are noiseless here and the figure is the
* converter's own. Noisy, they would add 12.8 uV rms in quadrature over the band at 27 C.
vcm cm 0 {vcm}
vd diff 0 dc -0.025 ac 1
einp inp_s cm diff 0 0.5
einn inn_s cm diff 0 -0.5
rinp inp_s vinp 50 noisy=0
rinn inn_s vinn 50 noisy=0

* load the encoder inputs
ccmp0 cmp0 0 10f
ccmp1 cmp1 0 10f
ccmp2 cmp2 0 10f
ccmp3 cmp3 0 10f
ccmp4 cmp4 0 10f
ccmp5 cmp5 0 10f
ccmp6 cmp6 0 10f
ccmp7 cmp7 0 10f
ccmp8 cmp8 0 10f
ccmp9 cmp9 0 10f
ccmp10 cmp10 0 10f
ccmp11 cmp11 0 10f
ccmp12 cmp12 0 10f
ccmp13 cmp13 0 10f
ccmp14 cmp14 0 10f
ccmp15 cmp15 0 10f
cc24 c24 0 10f
cc40 c40 0 10f
cw w 0 10f
cclo clo 0 10f
cchi chi 0 10f
cdclk dclk 0 50f

* build the converter
.include ../spice/slif.spice
xslif vinp vinn reft iref clkp clkn cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14 cmp15 c24 c40 w clo chi dclk avdd dvdd 0 slif

.control
* run the noise at comparator 13's preamp at transition 30
* G7 crosses near -25 mV through folder FD, which drives ring taps 12 and 28, and
* comparator 13 reads that fine signal. With the clock held its preamp output is linear.
echo running the noise over the Nyquist band
noise v(xslif.xcmp13.pp, xslif.xcmp13.pn) vd dec 40 1e6 100e6

* refer the output noise to the input
* ngspice divides the output density by the gain from VD at each point, so the gain
* printed is the output density over the input density. VD is the source's open-circuit
* voltage, which the 100 ohm divider against the input capacitance puts about 1 % above
* the pins at 100 MHz, so the figure reads about 0.5 % high against the pins.
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let output_noise_nv = 1e9 * onoise_spectrum[40]
let noise_gain = gain[40]
let input_density_nv = 1e9 * inoise_spectrum[40]
print output_noise_nv noise_gain input_density_nv

* integrate over 1 to 100 MHz
let input_noise_uv = 1e6 * noise2.inoise_total
print input_noise_uv

* set the SNR limit of a full-scale sine
let noise_snr_db = 20 * log10(0.2828 / (input_noise_uv * 1e-6))
print noise_snr_db
.endc

.end
