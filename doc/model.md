# Real-number model

The model in `model/` describes the converter as real-valued signals in SystemVerilog, one module a block as in `spice/`, and runs in Verilator (`verilator --binary --timing`, built by `model/runner.py`) with the encoder's own RTL (`rtl/encoder.sv`, unchanged). It exists for what the transistor benches cannot afford: 4096-sample records near Nyquist, linearity from long ramps, hundreds of seeded mismatch draws and sweeps of the folder's shape. Every parameter comes from block simulations that the model bench (`model/bench.py`) makes at the same corner, on the netlist that signoff hands it, so the model follows the circuit as it changes. Every figure on this page is a model figure unless it says otherwise.

## Blocks and equations

All signals are differential voltages. S is the limiter curve of a degenerated pair, with slope 1 at zero and limits at +/-1, and a knee n that sets how sharply it turns (2.5 is close to tanh, larger values approach a hard clip):

    S(u; n) = u / (1 + |u|^n)^(1/n)

A block's static curve is followed by a pole and a delay where the table says so. The pole is discretised exactly for an input that is linear between model steps.

| module | block | equation |
| --- | --- | --- |
| slif_input_network | 50 ohm source against the input bases, and the ladder | vb = a_s vin through one pole f_in; stage k's reference r_k = t(15 - k) - t(k) + c_k dvb/dt |
| slif_gain_stage (16) | emitter-degenerated quad | g_k = A_k L_k S((vb - r_k - o_k - b_k abs(dvb/dt)) / L_k; n_k), pole f_g, delay D_k |
| slif_folder (4) | four pairs with alternating sign and the dummy | u_m = A_f L_f [S((g_m - p_m) / L_f) - S((g_m+4 - p_m+4) / L_f) + S((g_m+8 - p_m+8) / L_f) - S((g_m+12 - p_m+12) / L_f) - d], pole f_f, delay D_f; p_k is the drawn offset of the pair on stage k |
| slif_ring | 32 segments between 8 drivers | (1 + 2a) v_m - a (v_m-1 + v_m+1) = u_m with v_-1 = -v_3 and v_4 = -v_0; fine signal 4m + p = (1 - p/4) v_m + (p/4) v_m+1, plus its static error e_j, delay D_j |
| slif_comparator (21) | master-slave latch | decides sign(v - o_j + s_j n) at the clock buffer's delay after the rising edge, on its input as it stood the master's delay earlier, with n a new unit Gaussian draw every decision; output after the comparator's delay |
| slif_coarse | coarse quads, one-fold stages, window | q = A L S((vb - threshold) / L; n) for the six quads; C24 and C40 are one-fold stages of the +/-100 mV quads, W = A_w L_w [S(q_-300 / L_w) - S(q_+300 / L_w) - d_w], CLO and CHI are the +/-400 mV quads; a pole and a delay each |
| slif_front | front end | the blocks above, the comparators and the clock buffer's DCLK delay, with the comparator decisions as its output |
| slif_model | converter | slif_front and the encoder |
| slif_model_tb | testbench | 200 MHz clock rising 2.5 ns into each period, reset released after four periods, sine or ramp input, D and OVR read 2.5 ns after each DCLK edge as `benches/post_converter.py` reads them |

The encoder's testbench (benches/encoder_tb.sv) runs slif_front on the nominal parameter set of `model/parameters.py` and places its own encoder behind it, so that it can flip comparator outputs and shift coarse bits on their way.

In the ring, u_m is the folder's open-circuit output (its load resistor times the steered current) and a is the folder load over the four segments between two drivers. The interpolation by p/4 is exact at DC, because the comparator inputs draw no current that counts.

The model was written so that Icarus runs it fast enough (doc/notes/model-icarus-speed.md), and Verilator now runs it with the same codes, a 4096-sample record in about 3 s of CPU after a build of 22 to 25 s (doc/notes/model-verilator.md). It steps every 50 ps, so each block adds one step of latency, and the comparators latch four steps later on the fine path and two on the coarse path to make up for it (doc/notes/model-register-latency.md). The pure delays of the ring taps, the coarse outputs and the masters are taken by the comparators as earlier latching instants, which is the same as delaying their inputs. A folder's delay is carried by its four gain stages, each of which drives that folder alone.

## Where the parameters come from

The model bench runs four block simulations, each through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the input core is its extracted layout with the parallel units merged and the other cells are the schematics that the other benches use.

| simulation | deck | what it gives |
| --- | --- | --- |
| resistors | a folder with its tails off and the ring alone, operating point | folder load (1,591 ohm at tt) and four ring segments (3,168 ohm), whose ratio is a |
| timing | clock buffer, the comparator under test and 20 more on the clock lines, a ring-tap input through 1.4k that changes sign every cycle, 4 cycles | clock buffer delay (external to internal clock crossing), comparator output delay, DCLK delay |
| dc | the whole converter top level with the clock held (masters tracking), input through 50 ohm a side, swept from -0.5 to +0.5 V in 5 mV steps, with frontend_dc's convergence aids | static parameters, and the transistor transition levels at the masters |
| tran | the same circuit with a 97.02 MHz sine of 0.78 V pp through 50 ohm a side from mid-scale, 13.5 ns, of which the last period (10.3 ns) is used | every pole and delay, and the ladder's slope coefficients |

| parameter | taken from |
| --- | --- |
| a_s | slope of vb against the source voltage in the DC sweep |
| f_in | phase of vb's fundamental against the source in the transient |
| t(15 - k) - t(k) | mean of the ladder taps over the DC sweep, REFT as t0 |
| c_k | each tap pair's move in the transient against dvb/dt, weighted to within about 50 mV of stage k's crossing |
| A_k, L_k, n_k, o_k | least-squares fit of g_k against vb within 250 mV of its crossing (DC) |
| A_f, L_f, n_f, d | least-squares fit of the four driver nodes, through the ring's loading, against the simulated stage outputs (DC) |
| e_j | mean of each comparator input less the p/4 interpolation of the simulated driver nodes (DC) |
| o_j | each comparator input where its master crosses zero, averaged over its crossings (DC) |
| coarse thresholds, gains, ranges, knees | least-squares fits of the quads against vb and of the folds and the window against the simulated quads (DC) |
| f_g | fit of H(f) = e^(-j 2 pi f D) / (1 + j f / f_p) to harmonics 1 to 20 of every g_k at once, against the DC transfer of vb with the moved taps; one pole for the 16 stages |
| D_k, b_k | mean lag of g_k's zero crossings behind the drive's, rising and falling apart, less the lag that f_g alone gives; D_k is their mean and b_k half their difference (doc/notes/model-delay-fit.md) |
| f_f, D_f | the same for the driver nodes against the fitted folders on the simulated stage outputs; one pole for the four folders, a delay each |
| D_j | lag of each comparator input's zero crossings behind those of the p/4 interpolation of the simulated driver nodes, or the delay that fits its harmonics where the crossings do not pair within 1 ns |
| coarse poles and delays | poles from the harmonics and delays from the crossings, each coarse comparator input against the DC transfer of vb; C24 and C40 share a pole, as do CLO and CHI, which the sine does not cross and which keep the harmonics' delay |
| master delays | mean lag of each master's zero crossings behind its input's crossings of the comparator's offset; CLO and CHI, which the sine does not reach, take the mean of the others |
| clock buffer, output and DCLK delays | timing run, mean over the last three edges |

## Mismatch and noise

The fitted parameters describe the nominal netlist. A seeded draw adds offsets to them at run time, from a draw file that `model/mismatch.py` writes and slif_front.sv reads with `+draw`, so one build serves every draw. The sigmas are measured on transistors at tt by the mismatch benches and stored in `model/parameters/mismatch.json`, which `tools/mismatch_sigmas.py` writes from the run folders of those benches and which names its runs.

| offset | where the model adds it | sigma | measured by |
| --- | --- | --- | --- |
| gain stage, 16 | o_k, input-referred | 0.821 mV | gain_offset, 30 samples |
| folder pair, 16 | p_k, at the stage outputs | 1.578 mV | folder_offset, the four crossings of one folder over 20 samples, pooled |
| comparator, 21 | o_j, at the comparator input | 2.169 mV | comparator_offset, four comparators over 20 samples, pooled, at the tracking master with the clock held |
| ladder segment, 16 | the tap pairs t(15 - k) - t(k), from the drop of the segments above each tap | 0.088 mV | ladder_offset, 16 segments over 20 samples, each sample's mean segment removed |

Every sigma and noise figure is from the whole CI run of commit ad08584. The model bench of that run drew with the same values, taken first from `signoff sim` runs of the three new benches (commit 170c0e5) and the CI run of commit 5acc049, which the CI run gave again to every digit. A folder's crossing offset carries its pair's Vbe mismatch and that of the tails and loads which balance at the crossing, so it is taken as the pair's own. The ladder's common part, the sink's current, moves the span alone and does not enter the tap errors. The comparator offset leaves out the latch's regeneration, as frontend_dc's levels at the masters do.

The noise is the input-referred figure of frontend_noise at the corner (62.4, 55.6 and 70.3 uV rms from 1 to 100 MHz at tt, slow and fast), put at each comparator's input as an independent Gaussian draw every decision. The draw is white over the model's 100 MHz Nyquist band, so its sigma is the figure divided by the square root of 0.99, and comparator j takes it times its own gain from the converter's input, which the bench reads from the slopes of a nominal ramp's margins at their crossings (about 2.9 to 3.3 V/V at the fine comparators at tt). Each comparator runs a 32-bit xorshift generator seeded from the draw's seed and its index, through the Box-Muller transform, so a draw gives the same noise in every simulator.

Each draw takes its offsets from numpy's default generator seeded with the draw's number, in the order of the table. The bench's 20 draws are numbers 1 to 20, and `make model_mismatch` runs numbers 1 to 200 at every corner. A draw of the model is not a sample of the transistors, so the two can be compared as distributions only.

## Running it

The model bench is the `model` bench of signoff/slif.toml. Run it at one corner while designing:

    signoff sim signoff/slif.toml model --corner tt

It prints `sndr_db` (97.02 MHz, 4096 samples, 0.78 V pp), `enob_nyquist` (99.95 MHz, 4096 samples), `transition_error_lsb` at tt only (the largest distance between the model's transition levels, from a slow model ramp, and the transistor levels at the masters of frontend_dc's own deck on the merged core, which the bench runs beside its block simulations and no fit reads, so that an error in the fitted DC sweep cannot move both sides alike), and `cpu_s`, its own CPU time with every child. The four block simulations (and, at tt, frontend_dc's deck) run side by side, and so do the model's runs on its stimuli, each in a folder of its own under the run folder (resistors, timing, dc and tran; sine, nyquist, converter_sine and, at tt, ramp), so that a corner takes about the time of its longest simulation twice over. The run folder keeps every deck, log and table in those folders, and the fitted parameters (`model_params.json`) and the model's 128 codes on converter_sine's input (`model_sampled_codes.txt`) at its top.

At slow, the worst corner of sndr_db, the bench also prints `sndr_mismatch_db`, the worst 97.02 MHz SNDR over 20 seeded draws of mismatch and noise, 4096 samples each (Mismatch and noise, below), two draws at a time, each in a folder of its own (draw_1 to draw_20). The draws add about 30 s of CPU to that corner (cpu_s 145.6 s in the CI run of commit ad08584, against 115.6 s without them in that of commit 5acc049).

The make targets run the model alone on the parameters stored in `model/parameters/tt.json` (pass `--params` to the scripts for another set). `model/parameters/tt.json`, `slow.json` and `fast.json` are the `model_params.json` files of the model bench in the whole `.ci/run` of commit 5acc049, and the run of commit ad08584 fitted the same files byte for byte, so copy a new run's files there when the circuit changes. `model/parameters/mismatch.json` holds the sigmas of the draws (Mismatch and noise):

    make model_sweep        # doc/model_sweep.csv and doc/model_sweep.png
    make model_linearity    # doc/model_histogram.csv, doc/model_frequency.csv and doc/model_linearity.png
    make model_mismatch     # doc/model_mismatch.csv: 200 draws at every corner

To compare the model with a transistor run code by code, give the codes that converter_sine wrote in its run folder:

    python3 model/converter_sine.py --corner tt --transistor build/signoff/slif/spec/converter_sine/tt/sampled_codes.txt

## Results

The model bench in the whole `.ci/run` of commit ad08584 gave these model figures, with parameters from its block simulations of the extracted input core (parallel units merged) and the other cells' schematics.

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| sndr_db, 97.02 MHz, 4096 samples | 32 dB at every corner | 34.20 dB | 33.18 dB | 35.73 dB |
| sndr_mismatch_db, the worst of 20 seeded draws | 32 dB (design target), at slow | | 32.58 dB | |
| enob_nyquist, 99.95 MHz, 4096 samples | 5.6 bits (stretch) | 5.36, missed | 5.18, missed | 5.62 |
| transition_error_lsb | 0.2 LSB at tt | 0.062 LSB | | |

### On the front end before the redraw

The figures of this subsection are model figures, with parameters from the model bench's block simulations of the extracted input core (parallel units merged) and the other cells' schematics, at commit 7e69d2d with the model as it is in the work tree. Each corner was run once with `signoff sim signoff/slif.toml model --corner CORNER`, one corner at a time, with other runs sharing the machine.

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| sndr_db, 97.02 MHz, 4096 samples | 32 dB at every corner | 33.44 dB | 32.02 dB | 34.79 dB |
| enob_nyquist, 99.95 MHz, 4096 samples | 5.6 bits (stretch) | 5.23, missed | 5.00, missed | 5.47, missed |
| transition_error_lsb | 0.2 LSB at tt | 0.061 LSB | | |
| SNDR on converter_sine's input (26.56 MHz, 128 samples) | | 37.33 dB | 37.03 dB | 38.28 dB |
| cpu_s, the bench with every child | | 372 s | 410 s | 324 s |

The whole `signoff sim` took 11.9, 12.6 and 10.9 minutes of wall time at tt, slow and fast, with 11.8, 12.5 and 10.9 minutes of user CPU, of which about half was signoff's own preparation of the cells before the bench started. The bench itself ran inside its 20-minute limit at each corner. Of the bench's own time at tt, the DC sweep took 35 s, the transient 52 s, the timing run 21 s, and the model about 230 s (two 4096-sample records of about 95 s each, the ramp and the 128-sample record). Those figures are from runs one after another. With the block simulations side by side and the model's runs side by side, the bench took 2.5 minutes of wall time at tt in a `signoff sim` run on a machine shared with four other simulations (cpu_s 337 s), and its sine, nyquist, ramp and converter_sine codes were the same, file for file, as those of the bench in the CI run of commit 0ae61cb.

The slow corner meets the 32 dB row by 0.02 dB, so it has no margin. Near Nyquist the coarse channel is close to its own limit at slow as well. In the transistor transient that the bench fits to (97 MHz, 0.78 V pp), the fine comparator inputs cross 522 ps (tt) and 582 ps (slow) after the input bases cross their levels, with a spread of 387 to 719 ps at tt and 406 to 892 ps at slow, while C24 and C40 cross 168 and 185 ps after theirs. At the input's slope near Nyquist, 0.4 ns is about 8 LSB, the encoder's coarse margin. An earlier bench run at slow, whose coarse comparator offsets came out 3.4 to 3.7 mV from a cruder reading of the masters' crossings (since replaced, doc/notes/model-comparator-offset.md), gave 2 codes of 4096 that were 32 codes off near Nyquist and 27.6 dB there. This is the same lead that the coarse_delay_match row of frontend_ac misses (289 and 316 ps at 100 MHz, small signal), seen here at full scale.

At tt the model's transition levels, from a slow ramp of 1024 samples over +/-0.5 V, lie within 0.061 LSB of the transistor levels at the masters (0.025 LSB rms, worst at transition 63). Against the masters of frontend_dc's own deck, run in the bench beside the block simulations, they lie within 0.059 LSB (worst at transition 63), and within 0.0614 LSB of its own DC sweep, in a run of `model/bench.py` at tt with the 0.25 V clock receiver (288.6 s of CPU with every child, the deck 60 s of it in wall time). The model's levels give a peak DNL of 0.100 LSB and a peak INL of 0.201 LSB, against 0.112 and 0.193 LSB from the masters of the same DC sweep.

What costs SNDR at 97 MHz was found by running the tt parameter set with one effect removed at a time (4096 samples at 97.02 MHz, with `model/pool.py` on three workers; not a make target):

| model variant | SNDR |
| --- | --- |
| as fitted | 33.44 dB |
| no rising and falling difference of the stages | 34.50 dB |
| every ring tap with the mean tap delay | 34.45 dB |
| no dynamic ladder error | 33.79 dB |
| every stage with the mean stage delay | 33.51 dB |
| all four of these | 36.43 dB |
| and no poles | 37.17 dB |

The two largest costs are the gain stages' rising and falling difference (doc/notes/model-delay-fit.md) and the ring's tap delay spread (15.5 to 53.5 ps at tt), each about 1 dB. The front end's bandwidth, which the frontend_bandwidth row misses by more than half, costs about 0.75 dB by itself, because every fine signal is delayed alike.

### Over 200 draws of mismatch and noise

`make model_mismatch` ran draws 1 to 200 at every corner on the stored parameter sets and the sigmas of `model/parameters/mismatch.json`, in 6.8 minutes of wall time and 18 CPU minutes on three workers, and wrote doc/model_mismatch.csv. Each draw gives the 97.02 MHz SNDR with its mismatch and noise (4096 samples) and the peak DNL and INL of its transition levels from a slow ramp with the same offsets and no noise, as frontend_dc's DC sweep sees them.

| figure (model, 200 draws) | tt | slow | fast |
| --- | --- | --- | --- |
| SNDR, worst | 33.58 dB | 32.35 dB | 34.99 dB |
| SNDR, mean and sigma | 33.99 and 0.14 dB | 32.93 and 0.14 dB | 35.42 and 0.16 dB |
| SNDR without mismatch (sndr_model) | 34.20 dB | 33.18 dB | 35.73 dB |
| peak INL, mean and sigma | 0.352 and 0.079 LSB | 0.406 and 0.066 LSB | 0.613 and 0.089 LSB |
| peak INL, worst, and draws over 0.6 LSB | 0.662 LSB, 1 | 0.640 LSB, 2 | 0.893 LSB, 116 |
| peak INL without mismatch | 0.197 LSB | 0.262 LSB | 0.486 LSB |
| peak DNL, worst, and draws over 0.5 LSB | 0.457 LSB, 0 | 0.564 LSB, 1 | 0.785 LSB, 49 |

Mismatch and noise take about 0.2 dB from the mean SNDR at 97 MHz and 0.6 to 0.8 dB from the worst of 200 draws. At slow the worst of the bench's 20 draws is 32.58 dB, so sndr_mismatch_db meets its 32 dB design target by about half a dB.

At tt the model's peak INL spreads as frontend_dc's samples do:

| peak INL at tt | mean | sigma | worst | over 0.6 LSB |
| --- | --- | --- | --- | --- |
| model, 200 draws | 0.352 LSB | 0.079 LSB | 0.662 LSB | 1 of 200 |
| frontend_dc, CI's 20 samples (CI run of commit ad08584) | 0.379 LSB | 0.071 LSB | 0.561 LSB | 0 of 20 |
| frontend_dc, the 100 samples of `make mismatch_long` (seed 1009) | 0.392 LSB | 0.085 LSB | 0.721 LSB | 2 of 100 |

The model's sigma lies between the two transistor sets', and its mean is 0.03 to 0.04 LSB lower. Its nominal INL (0.197 LSB) is that of frontend_dc (0.20 LSB), so the shortfall is mismatch that the model does not draw: the gain-stage tails, cascodes and loads beyond what gain_offset's one crossing holds, the coarse channel, the bias and the ring, which together gave about 0.03 LSB of INL change sigma in the contributors' study (doc/notes/front-end-mismatch-contributors.md). A sigma from 20 samples has a standard error of about 16 %, from 100 about 7 %.

At fast the model puts the peak INL over mismatch at 0.61 LSB on average, and 116 of the 200 draws exceed the specification's 0.6 LSB, because the systematic INL at fast is already 0.49 LSB. No row judges it: the specification's INL row over the mismatch set is at tt, and its nominal INL row at fast (0.48 LSB on transistors) has no mismatch. doc/notes/inl-mismatch-fast.md holds the transistor check of this prediction.

### Folder gain and linear range

`make model_sweep` scales every folder's pair gain and linear range from a quarter to twice the fitted design point at tt (1.843 V/V and 106.8 mV, an output limit of 197 mV, which is the 125 uA tail on the 1.6k load) and runs four seeded draws of mismatch and noise (1 to 4, 4096 samples at 97.02 MHz) at each of the 49 points. It took 1.5 minutes of wall time and 4.2 CPU minutes on three workers, and wrote doc/model_sweep.csv and doc/model_sweep.png, which shows the mean of the four draws.

Two things are held as in the circuit, following Qu, Zhong and Dang ("Non-ideality Analysis of Folding-Interpolating ADC", section 3.2), where the folder's output limit is the product of its gain and linear range:
- The output limit cannot pass the folder outputs' headroom. At a limit Y the conducting pair's collector falls to AVDD - 3Y (2.5 tails at rest and half a tail of swing a side), while its base stands at most at AVDD - 0.25 V, the top of the gain stage's swing under its common-mode drop. With 0.4 V from collector down to base taken as the edge of saturation, Y is at most 217 mV. Where gain times range would pass it, the range is cut to 217 mV over the gain, so the surface is flat in the hatched region of the plot, and the triangle under the headroom line holds every point whose gain and range fit the limit.
- The load sets the gain, so the folder pole moves inversely with the gain. The ring's segments are taken to scale with the load, so that the ring's loading ratio a stays.

![Model SNDR over folder gain and linear range](model_sweep.png)

| along the design's output limit of 197 mV (mean of 4 draws) | SNDR |
| --- | --- |
| gain 0.92 V/V, range 214 mV | 34.38 dB |
| gain 1.31 V/V, range 151 mV | 34.41 dB |
| gain 1.84 V/V, range 107 mV (design point) | 33.99 dB |
| gain 2.60 V/V, range 76 mV | 32.47 dB |
| gain 3.69 V/V, range 53 mV (range cut to 59 mV) | 28.65 dB |

With mismatch and noise the gain now shows. At a small linear range a higher gain is worth up to 4 dB (27.3 dB at 0.46 V/V against 31.3 dB at 2.6 V/V, both at 27 mV), because the comparators' 2.2 mV of offset and their noise are referred to the input through a larger slope. Above the design's gain the folder pole, which falls as the load rises, and the headroom cut take SNDR down fast: 32.5 dB at 1.4 times the design's gain and 28.6 dB at twice it. The best point of the plane is 34.46 dB, at 1.31 V/V with the range cut to 166 mV at the headroom limit, 0.47 dB above the design point. Along the design's output limit a lower gain with a wider range is worth about 0.4 dB at 97 MHz, by a smaller load or a wider degeneration at the same tail. The sweep does not see what that costs elsewhere: the smaller load would raise the folding signal's knee and move the ring's series resistors from their fit, and the folder_linearity and folder_knee rows on transistors would change. It was not tried in the circuit.

### Linearity and SNDR against frequency

`make model_linearity` ran a 4096-sample ramp from -0.42 to +0.42 V and ten 4096-sample sines from 10 to 100 MHz on the stored tt parameters, without mismatch, in 1.4 minutes of wall time and 3.5 CPU minutes on four workers, and wrote doc/model_histogram.csv, doc/model_frequency.csv and doc/model_linearity.png. With about 61 samples a code, the histogram resolves the DNL to about 0.016 LSB.

| figure (model, tt) | value |
| --- | --- |
| peak DNL, ramp histogram | 0.092 LSB |
| peak INL, ramp histogram | 0.205 LSB |

| input (model, tt, 4096 samples) | SNDR | ENOB |
| --- | --- | --- |
| 10.01 MHz | 37.15 dB | 5.88 |
| 19.97 MHz | 37.06 dB | 5.86 |
| 30.03 MHz | 37.22 dB | 5.89 |
| 39.99 MHz | 37.08 dB | 5.87 |
| 49.95 MHz | 36.77 dB | 5.82 |
| 60.01 MHz | 36.31 dB | 5.74 |
| 69.97 MHz | 35.79 dB | 5.65 |
| 80.03 MHz | 35.18 dB | 5.55 |
| 89.99 MHz | 34.61 dB | 5.46 |
| 99.95 MHz | 34.04 dB | 5.36 |

![Model linearity and SNDR against frequency](model_linearity.png)

### Against the transistor converter

The bench writes the model's 128 codes on converter_sine's input at every corner (`model_sampled_codes.txt` in its run folder). `model/converter_sine.py --transistor` compares them with a transistor run's `sampled_codes.txt` at the same corner and prints every code that differs. No converter_sine run was made for this page, so no code-by-code comparison is recorded here. At tt the model gives 37.33 dB on that input, against 35.8 dB in the README's converter_sine figure. A 128-sample record is short: the model's own SNDR on it fell from 37.33 to 36.32 dB when its latching instants were moved 67 ps later, so a difference of this size says little until the codes are compared.

## What the model leaves out

The model's mismatch is that of the gain stages, the folder pairs, the comparators and the ladder, drawn from the sigmas of the transistor benches at tt at every corner. It leaves out the mismatch of the coarse quads and their stages, the ring, the bias and the clock buffer, and the comparators' latch regeneration, and its noise is white at the comparator inputs, with no flicker noise and no clock jitter. It has no supply or bias movement. Its stages and folders are memoryless curves followed by one pole and a delay, fitted at 97 MHz and 0.78 V pp, so the delays at other frequencies and amplitudes are extrapolated. In particular the rising and falling difference of the stages is taken to grow with the input's slope, which has been fitted at one slope only. The comparators resolve every input, however small, within the period. The overrange comparators take the mean master delay of the others, because the bench's sine stays inside +/-400 mV.
