# OVR beyond full scale

Beyond about 0.44 V of differential input all four folders limit together, so every fine signal sits near zero and comparator 15 decides on its own offset. The encoder set OVR from its clamps, which need f4 (comparator 15), so OVR was left to that offset on one side of the range.

Cause: the clamp logic was the only source of OVR, and the fine code no longer tells the side once every folder limits.

Fix: the coarse channel has two more quads on the ladder's ends, (LT16, REFT) and (REFT, LT16), which cross at -400 and +400 mV. Each drives its own comparator directly (CLO is high above -400 mV, CHI above +400 mV), and the encoder sets OVR when CHI is high or CLO is low. D keeps its clamp from W and is also clamped to 0 while CLO is low and to 63 while CHI is high. Over the 20 mismatch samples at tt the W clamp alone would also have given the right D at -600, -450, +450 and +600 mV (80 of 80 points, from the masters), so the second clamp is a safeguard. The quads on the ladder's ends have eight units a transistor, twice the other coarse quads, because OVR is judged 10 mV either side of +/-400 mV. The comparator bench draws 0.34 mA a comparator at tt, and with about 230 uA a quad the two channels add about 1.1 mA at 2.5 V. The power of the whole converter with them has not been simulated here.

You can check it with frontend_dc, which decodes D and OVR from the tracking masters at -600, -450, -410, -390, +390, +410, +450 and +600 mV and prints ovr_errors.

| run (frontend_dc, schematic) | CLO threshold | CHI threshold | ovr_errors |
| --- | --- | --- | --- |
| tt | -398.1 mV | +398.1 mV | 0 |
| slow | -393.7 mV | +393.7 mV | 0 |
| fast | -402.0 mV | +402.0 mV | 0 |
| 20 mismatch samples at tt | -409.1 to -390.9 mV | +390.1 to +412.5 mV | 0 in 19, 1 in sample 19 |

The thresholds follow the ladder's span, which mismatch between the ladder and the IREF resistor moves by up to 3 % (12.27 to 12.88 mV a code over the 20 samples). Sample 19 has the longest span, and its CHI crosses at +412.5 mV, beyond the +410 mV point. Measured from the middle in LSB of the sample's own ladder, every threshold lies between 31.1 and 32.4 LSB, where 32 is the design value.

## Margin over the mismatch set

On the extracted core (frontend_dc, 20 samples at tt, clone of commit bfd0711) the thresholds lay between -409.1 and -394.0 mV (CLO) and between +393.8 and +409.1 mV (CHI), so sample 9 passed the +/-410 mV points by less than 1 mV. The ladder's span moved by 0.87 % sigma (12.38 to 12.77 mV a code). Half the distance between a sample's two thresholds moved by 3.7 mV sigma and followed its LSB, while their centre moved by 1.05 mV sigma, so each quad with its comparator adds about 1.5 mV and the span the rest.

The span is the sink current times the ladder resistance. By hand estimate with the kit's mismatch model (2.6 to 2.9 mV of Vbe sigma an npn instance, whatever its Nx) its error comes from the single VBH reference device (0.7 %), that device's 1 um wide resistor (0.5 %, from a scratch run of 100 resistors), the two Nx=10 ladder sinks (0.5 %), their resistors (0.3 %) and the ladder (about 0.2 %). The reference carries IREF alone, so splitting it into units would change its current density against every sink on VBH.

A change that redraws the set can therefore set OVR wrong by chance, and with about 4 mV of threshold sigma the +/-390 and +/-410 mV points lie only about 2.5 sigma from the nominal thresholds. The folder try of front-end-mismatch-contributors.md, which kept the input core's and the bias's draws and redrew the rest, put CHI at +389.5 mV in sample 13, whose span was 0.9 % short and whose CHI quad sat 0.6 LSB inside. With the edge quads at 24 units a transistor (1.0 mV of Vbe offset at a crossing against 1.8 mV) and the VBH reference resistor 2 um wide (0.25 %), the same try gave 0 errors in every sample, with thresholds from -406.7 to -393.3 mV and from +391.2 to +407.8 mV, so sample 13 passed +390 mV by 1.2 mV. That try was not kept, for the reasons in its note.

Open: real margin needs a more accurate span, which means a reference for the ladder sinks with more units or more degeneration than the shared VBH line allows, as well as the larger edge quads.

## The span in units

The span's parts now come in separate instances, because the kit draws one Vbe offset an npn13G2 instance whatever its Nx:

| part | before | now | its share of the span's sigma, by hand |
| --- | --- | --- | --- |
| VBH reference | one Nx=1 at 100 uA over a 1 um wide 3.46k | four Nx=1 units at 25 uA, each over its own 2 um wide 15.5k | 0.7 % to 0.37 % |
| ladder sink | two Nx=10 at 1 mA over 350 ohm | 20 Nx=1 units at 100 uA, each over its own 2 um wide 3.5k (drawn, doc/layout.md) | 0.8 % to 0.2 % |
| edge quads | 8 units a transistor | 24 units a transistor | 1.8 to 1.0 mV of offset at a crossing |

The reference units run at a quarter of a sink's current density, so each resistor is sized to carry the line's 0.35 V and the 36 mV of Vbe that the lower density gives up. A deck of the bias cell alone, with IREF at 100 uA and an Nx=10 sink on VBH, gave 1.0017 mA at 27 C with either reference. The difference of the two Vbe is proportional to absolute temperature, so with the units the sinks run 1.0 % higher at -20 C and 0.9 % lower at 85 C than at 27 C. This moves the span at the slow and fast corners toward the middle of the overrange points.

The figures below are from frontend_dc in the whole `.ci/run` of the landed tree (commit 067fe95, CI runs and run-time levers, CI with the redraw), on the extracted core.

| run | CLO threshold | CHI threshold | LSB | ovr_errors |
| --- | --- | --- | --- | --- |
| tt | -399.66 mV | +399.67 mV | 12.530 mV | 0 |
| slow | -400.74 mV | +400.75 mV | 12.465 mV | 0 |
| fast | -396.45 mV | +396.46 mV | 12.582 mV | 0 |
| 20 mismatch samples at tt | -406.6 to -397.9 mV | +396.0 to +406.4 mV | 12.456 to 12.682 mV (0.51 % sigma) | 0 in each |

Over the 20 samples the thresholds spread by 2.1 mV (CLO) and 2.3 mV (CHI) sigma, against about 4 mV before, so the points 10 mV beyond full scale lie about four sigma from the mean thresholds. The 100 samples of `make mismatch_long` are in mismatch-long.md.

## The redrawn front end's set, and the thresholds centred

The redraw of the front end (the input core's 0.20 V common-mode drop and tap decoupling, VCAS from REFT, the folder tails on rsil and the 100k across the VBH reference's diode) adds and changes devices, so CI's fixed seeds draw another set. In the whole CI run of commit b04d6f7 sample 18 of that set put CHI at +410.13 mV, past the +410 mV point, so OVR stayed low there. Its LSB was 12.744 mV, 1.5 % over the mean of the 20 samples (12.555 mV, 0.52 % sigma). Its operating point, printed from a copy of its deck beside sample 1's, holds the same IREF and the same reference emitter levels, but the four reference units' mean Vbe lies 33.7 mV under the sinks' mean, where their densities alone give 36 mV (38.3 mV in sample 1). That lifts VBH and gives every sink about 0.7 % more current over its 0.35 V, and the ladder's 16 segments and the sinks' resistors add the rest: REFT less LT16 was 406.2 mV against 402.4 mV in sample 1. CHI also sat about 3.7 mV beyond the sample's own span, from its quad and comparator.

A scratch deck of the span alone (the bias cell, the 20 sinks with their resistors and the 16 segments, with IREF from 1.2 V over the benches' rppd) gave 1.84 mV of span sigma over 200 draws at tt, of which about 1.5 mV is in the bias cell (doc/notes/span-temperature.md, which also gives the span's temperature law). Over the three corners' mismatch sets the thresholds lay beyond their nominal levels on average: by 2.1 and 1.6 mV at tt (b04d6f7), and by 1.4 and 1.9 mV on the sets of commit e8bb6d3 at slow and fast, which had the same span devices. Averaged over the three sets they lay 0.7 mV beyond +/-400 mV. The VBH reference units' four resistors are therefore 0.17 % shorter (118.9 um against 119.1 um), which lowers the span by 0.7 mV and centres that average. The change moves no draw, because the devices and their order are the same, so each sample of the set moves by the same 0.17 %.

| run (frontend_dc, extracted core, CI run of commit 442aef0) | CLO threshold | CHI threshold | LSB | ovr_errors |
| --- | --- | --- | --- | --- |
| tt | -398.98 mV | +398.99 mV | 12.478 mV | 0 |
| slow | -400.04 mV | +400.05 mV | 12.437 mV | 0 |
| fast | -395.77 mV | +395.79 mV | 12.502 mV | 0 |
| 20 mismatch samples at tt | -405.8 to -397.1 mV | +396.0 to +409.4 mV | 12.437 to 12.723 mV | 0 in each |

Sample 18 now passes +410 mV by 0.6 mV, so the margin at tt is thin: with about 3 mV of CHI sigma over this set the +410 mV point lies 2.5 sigma from the mean threshold. The real cure is a span that moves less, which the note on the span over temperature sets out. The sets at slow and fast on this circuit are in doc/notes/inl-mismatch-fast.md.
