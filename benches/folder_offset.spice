Folder offset at each of its four crossings

* set the solver
* A 10 Gohm shunt on every node lets the operating point of samples 7 and 11 converge,
* which failed without it at the bias cell. It draws at most 0.3 nA a node, far below the
* 125 uA tails. With it a thousand times weaker (1e13) the first sample at fast read every
* crossing's offset within 0.003 mV of the deck's (doc/notes/coarse-quad-keep-alive.md).
.option klu rshunt=1e10

* feed the supply, REFT and the bias lines
vavdd avdd 0 {vdd}
vreft reft_source 0 1.6375
rreft reft_source reft 2

* make IREF as a bandgap voltage over rppd
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_sense 0 rppd w=2u l=92u
vbandgap_sense bandgap_sense 0 0
fref 0 iref vbandgap_sense 1
xbias iref reft vbh vbh vbl vbl vcas avdd 0 bias

* drive the pairs as the gain stages do
* The stage outputs sit at 2.062 V of common mode in the front end's nominal operating point
* at tt (gain_offset's deck at its G7 crossing), which ideal sources hold here.
vcm cm 0 2.062
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
ein0p in0p cm d0 0 0.5
ein0n in0n cm d0 0 -0.5
ein1p in1p cm d1 0 0.5
ein1n in1n cm d1 0 -0.5
ein2p in2p cm d2 0 0.5
ein2n in2n cm d2 0 -0.5
ein3p in3p cm d3 0 0.5
ein3n in3n cm d3 0 -0.5

* folder under test, unit by unit
xfolder in0p in0n in1p in1n in2p in2n in3p in3n outp outn vcas vbh avdd 0 folder_units

.control
save v(outp) v(outn)

* sweep each pair through its zero
* The pairs below the swept one sit at +0.387 V and those above it at -0.387 V, the
* saturated swing of G0 and G15 in that operating point, as at that crossing in the
* converter. The 25 mV either side spans about 15 sigma of the offsets.
let swing = 0.387
let p = 0
while p < 4
  let k = 0
  while k < 4
    let level = 0
    if k lt p
      let level = swing
    end
    if k gt p
      let level = -swing
    end
    alter vd$&k dc = $&level
    let k = k + 1
  end
  echo sweeping pair $&p
  dc vd$&p -0.025 0.025 0.00025
  let folded = v(outp) - v(outn)
  meas dc crossing when folded=0 cross=1
  let offset = 1000 * crossing
  echo offset_mv_$&p = $&offset
  if p eq 1
    echo offset_mv = $&offset
  end
  let p = p + 1
end
.endc

.end
