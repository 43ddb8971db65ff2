# Real-number model

The model in `model/` describes the converter as real-valued signals in SystemVerilog, one module a block as in `spice/`, and runs in Verilator (`verilator --binary --timing`, built by `model/runner.py`) with the encoder's own RTL (`rtl/encoder.sv`, unchanged). It exists for what the transistor benches cannot afford: 4096-sample records near Nyquist, linearity from long ramps and sweeps of the folder's shape. Every parameter comes from block simulations that the model bench (`model/bench.py`) makes at the same corner, on the netlist that signoff hands it, so the model follows the circuit as it changes. Every figure on this page is a model figure unless it says otherwise.

## Blocks and equations

All signals are differential voltages. S is the limiter curve of a degenerated pair, with slope 1 at zero and limits at +/-1, and a knee n that sets how sharply it turns (2.5 is close to tanh, larger values approach a hard clip):

    S(u; n) = u / (1 + |u|^n)^(1/n)

A block's static curve is followed by a pole and a delay where the table says so. The pole is discretised exactly for an input that is linear between model steps.

| module | block | equation |
| --- | --- | --- |
| slif_input_network | 50 ohm source against the input bases, and the ladder | vb = a_s vin through one pole f_in; stage k's reference r_k = t(15 - k) - t(k) + c_k dvb/dt |
| slif_gain_stage (16) | emitter-degenerated quad | g_k = A_k L_k S((vb - r_k - o_k - b_k abs(dvb/dt)) / L_k; n_k), pole f_g, delay D_k |
| slif_folder (4) | four pairs with alternating sign and the dummy | u_m = A_f L_f [S(g_m / L_f) - S(g_m+4 / L_f) + S(g_m+8 / L_f) - S(g_m+12 / L_f) - d], pole f_f, delay D_f |
| slif_ring | 32 segments between 8 drivers | (1 + 2a) v_m - a (v_m-1 + v_m+1) = u_m with v_-1 = -v_3 and v_4 = -v_0; fine signal 4m + p = (1 - p/4) v_m + (p/4) v_m+1, plus its static error e_j, delay D_j |
| slif_comparator (21) | master-slave latch | decides sign(v - o_j) at the clock buffer's delay after the rising edge, on its input as it stood the master's delay earlier; output after the comparator's delay |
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

## Running it

The model bench is the `model` bench of signoff/slif.toml. Run it at one corner while designing:

    signoff sim signoff/slif.toml model --corner tt

It prints `sndr_db` (97.02 MHz, 4096 samples, 0.78 V pp), `enob_nyquist` (99.95 MHz, 4096 samples), `transition_error_lsb` at tt only (the largest distance between the model's transition levels, from a slow model ramp, and the transistor levels at the masters of frontend_dc's own deck on the merged core, which the bench runs beside its block simulations and no fit reads, so that an error in the fitted DC sweep cannot move both sides alike), and `cpu_s`, its own CPU time with every child. The four block simulations (and, at tt, frontend_dc's deck) run side by side, and so do the model's runs on its stimuli, each in a folder of its own under the run folder (resistors, timing, dc and tran; sine, nyquist, converter_sine and, at tt, ramp), so that a corner takes about the time of its longest simulation twice over. The run folder keeps every deck, log and table in those folders, and the fitted parameters (`model_params.json`) and the model's 128 codes on converter_sine's input (`model_sampled_codes.txt`) at its top.

The make targets run the model alone on the parameters stored in `model/parameters/tt.json` (pass `--params` to the scripts for another set). `model/parameters/tt.json`, `slow.json` and `fast.json` are the `model_params.json` files of the three bench runs in the results below, so copy a new run's file there when the circuit changes:

    make model_sweep        # doc/model_sweep.csv and doc/model_sweep.png
    make model_linearity    # doc/model_histogram.csv, doc/model_frequency.csv and doc/model_linearity.png

To compare the model with a transistor run code by code, give the codes that converter_sine wrote in its run folder:

    python3 model/converter_sine.py --corner tt --transistor build/signoff/slif/spec/converter_sine/tt/sampled_codes.txt

## Results

All figures below are model figures, with parameters from the model bench's block simulations of the extracted input core (parallel units merged) and the other cells' schematics, at commit 7e69d2d with the model as it is in the work tree. Each corner was run once with `signoff sim signoff/slif.toml model --corner CORNER`, one corner at a time, with other runs sharing the machine.

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| sndr_db, 97.02 MHz, 4096 samples | 32 dB at every corner | 33.44 dB | 32.02 dB | 34.79 dB |
| enob_nyquist, 99.95 MHz, 4096 samples | 5.6 bits (stretch) | 5.23, missed | 5.00, missed | 5.47, missed |
| transition_error_lsb | 0.2 LSB at tt | 0.061 LSB | | |
| SNDR on converter_sine's input (26.56 MHz, 128 samples) | | 37.33 dB | 37.03 dB | 38.28 dB |
| cpu_s, the bench with every child | | 372 s | 410 s | 324 s |

On the redrawn front end (the folders and span in units, the coarse capacitors, the fitted ring and the cascoded clock receiver), the model bench in the whole `.ci/run` of commit 067fe95 gave 34.20, 33.18 and 35.73 dB at 97.02 MHz, 5.36, 5.18 and 5.62 bits near Nyquist and 0.062 LSB of transition error, so the slow corner now meets the 32 dB row by 1.18 dB. The rest of this section is from commit 7e69d2d and was not run again on the redraw.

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

### Folder gain and linear range

`make model_sweep` scales every folder's pair gain and linear range from 0.5 to 2 times the fitted design point (1.836 V/V and 107.5 mV at tt, a pair limit of 197 mV, which is the 125 uA tail on the 1.6k load) and runs 1024 samples at 97.07 MHz for each of the 49 points. The run took 25 CPU minutes (6.5 minutes of wall time on four workers) and wrote doc/model_sweep.csv and doc/model_sweep.png.

![Model SNDR over folder gain and linear range](model_sweep.png)

In the model the SNDR follows the linear range alone: at every linear range it moves by less than 0.03 dB over a fourfold change of gain. The folding signal's gain only scales the signals that the comparators read by sign, and their offsets (under 0.01 mV on the fine comparators at tt) and the ring's static errors are too small for the scale to matter. SNDR rises from 32.05 dB at half the design's linear range to 33.86 dB at 1.6 times it and falls again at twice it (33.57 dB), where neighbouring folders overlap so far that the interpolation bends. The design point gives 33.47 dB. Along the dashed line of the design's output limit, where gain and linear range trade as in the reference's triangle (Qu, Zhong and Dang, section 3.2), the same holds. The model has no headroom limit and no comparator noise, which would bound the gain in the circuit, so the flat direction is flat here.

### Linearity and SNDR against frequency

`make model_linearity` ran a 4096-sample ramp from -0.42 to +0.42 V and ten 4096-sample sines from 10 to 100 MHz, in 21 CPU minutes (7.2 minutes of wall time on four workers), and wrote doc/model_histogram.csv, doc/model_frequency.csv and doc/model_linearity.png. With about 61 samples a code, the histogram resolves the DNL to about 0.016 LSB.

| figure (model, tt) | value |
| --- | --- |
| peak DNL, ramp histogram | 0.108 LSB |
| peak INL, ramp histogram | 0.205 LSB |

| input (model, tt, 4096 samples) | SNDR | ENOB |
| --- | --- | --- |
| 10.01 MHz | 37.16 dB | 5.88 |
| 19.97 MHz | 37.01 dB | 5.86 |
| 30.03 MHz | 36.84 dB | 5.83 |
| 39.99 MHz | 36.84 dB | 5.83 |
| 49.95 MHz | 36.41 dB | 5.76 |
| 60.01 MHz | 35.84 dB | 5.66 |
| 69.97 MHz | 35.19 dB | 5.55 |
| 80.03 MHz | 34.54 dB | 5.45 |
| 89.99 MHz | 33.87 dB | 5.34 |
| 99.95 MHz | 33.28 dB | 5.24 |

![Model linearity and SNDR against frequency](model_linearity.png)

### Against the transistor converter

The bench writes the model's 128 codes on converter_sine's input at every corner (`model_sampled_codes.txt` in its run folder). `model/converter_sine.py --transistor` compares them with a transistor run's `sampled_codes.txt` at the same corner and prints every code that differs. No converter_sine run was made for this page, so no code-by-code comparison is recorded here. At tt the model gives 37.33 dB on that input, against 35.8 dB in the README's converter_sine figure. A 128-sample record is short: the model's own SNDR on it fell from 37.33 to 36.32 dB when its latching instants were moved 67 ps later, so a difference of this size says little until the codes are compared.

## What the model leaves out

The model has no noise, no mismatch (its parameters come from the nominal netlist at each corner), no supply or bias movement, and no clock jitter. Its stages and folders are memoryless curves followed by one pole and a delay, fitted at 97 MHz and 0.78 V pp, so the delays at other frequencies and amplitudes are extrapolated. In particular the rising and falling difference of the stages is taken to grow with the input's slope, which has been fitted at one slope only. The comparators resolve every input, however small, within the period. The overrange comparators take the mean master delay of the others, because the bench's sine stays inside +/-400 mV.
