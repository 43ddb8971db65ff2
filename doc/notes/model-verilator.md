# Model in Verilator

The real-number model is built and run by Verilator 5.046 in `model/runner.py`, with `--binary --timing`, one make job and `-CFLAGS -O1`. The C++ goes into a `verilator` folder beside the run's parameter include, and the executable is `slif_model` in the same folder, so every corner and every sweep point builds its own. The stimulus is passed as plusargs and the codes and margins files are written as before. Icarus is no longer used for the model. The encoder's own benches (encoder_tb, encoder_reset and the d_cosim build under `build/cosim`) stay in Icarus.

The build takes no `-march=native`, so that it gives the same code on every machine.

## Source changes

Verilator rejected one construct that Icarus accepts, and another gave different codes. The changed sources give the same files in Icarus as before (the tt ramp's codes and margins and the tt converter_sine codes, compared byte for byte).

| source | problem in Verilator | change |
| --- | --- | --- |
| model/slif_front.sv | the comparator instances were named `c`, as was the coarse loop's genvar, which Verilator takes as a clash | the instances are named `comparator` |
| model/slif_model_tb.sv | a product with `$realtime` is formed from the time cut to whole nanoseconds, so the input was that of the last whole nanosecond and 7 of the 1,024 ramp codes differed | the time is copied into a real before the product |

Note that a comment beginning with the word Verilator is read as a directive and stops the build, so such a comment must be worded otherwise.

## Comparison with Icarus

Icarus ran the sources as they were before these changes and Verilator the changed ones, both on the unchanged parameter sets of the CI model bench (`model_params.json` at tt, slow and fast) on the stimuli of `model/bench.py`, one run at a time. Sine and nyquist are full records of 4,108 reads (12 before the 4,096-sample record), converter_sine has 136 reads and the ramp 1,024 with margins. Every code and every OVR bit was equal, sample for sample, and the ramp's margins files were identical.

| corner | stimulus | codes equal | SNDR, Icarus | SNDR, Verilator | run CPU, Icarus | run CPU, Verilator |
| --- | --- | --- | --- | --- | --- | --- |
| tt | sine | 4108 of 4108 | 33.435 dB | 33.435 dB | 231.0 s | 2.77 s |
| tt | nyquist | 4108 of 4108 | 33.256 dB | 33.256 dB | 248.4 s | 3.01 s |
| tt | converter_sine | 136 of 136 | 37.288 dB | 37.288 dB | 5.0 s | 0.09 s |
| tt | ramp with margins | 1024 of 1024 | | | 41.7 s | 0.74 s |
| slow | sine | 4108 of 4108 | 32.029 dB | 32.029 dB | 244.0 s | 2.94 s |
| slow | nyquist | 4108 of 4108 | 31.835 dB | 31.835 dB | 208.4 s | 2.98 s |
| slow | converter_sine | 136 of 136 | 37.210 dB | 37.210 dB | 6.2 s | 0.09 s |
| fast | sine | 4108 of 4108 | 34.811 dB | 34.811 dB | 222.2 s | 2.90 s |
| fast | nyquist | 4108 of 4108 | 34.645 dB | 34.645 dB | 236.3 s | 3.82 s |
| fast | converter_sine | 136 of 136 | 38.285 dB | 38.285 dB | 8.5 s | 0.12 s |

A 40 ps step (`step_ps=40`, 268 reads of a sine at tt) also gave the same codes in both. Compiling took 0.05 to 0.07 s of CPU in Icarus and 21.8 to 24.6 s in Verilator, of which about 13 s is Verilator's own runtime library. A corner of the model bench therefore drops from about 530 s of CPU in model runs (tt) to about 31 s with the build. The model figures of `model/bench.py` at tt, with its four runs side by side on two cores, took 27 s of wall time.

The build's optimisation was chosen on the tt sine, whose codes were the same at every level.

| C++ flags | build CPU | run CPU |
| --- | --- | --- |
| Verilator's default (`-Os`) | 27.8 s | 3.5 s |
| `-O1` | 25.5 s | 2.65 s |
| `-O2` | 35.4 s | 2.76 s |

A sweep builds once for each job, because each job has its own parameters. `model/linearity.py` at 512 samples with one worker (11 builds) took 4 minutes 15 s up to its plot.
