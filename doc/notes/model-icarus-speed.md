# Model run time in Icarus

The first cut of the model gave each pole and delay its own module instance, joined the blocks with `always @*` glue on real arrays, and called a function for the limiter curve. On this machine it took about 360 us of CPU a 40 ps model step, so a 4096-sample record (20.5 us of model time) would have needed about 3 minutes, and the folder sweep hours.

Cause: Icarus interprets every statement. Profiling pieces of the model showed about 0.25 us for each real operation, 0.5 us for each loop iteration and 1.6 us for each function call. An `always @*` block that reads a real array wakes on every element that changes, so the copies between the stages and the folders ran 16 times a step.

Fix: every block now does its work in one `always @(posedge tick)` block, the limiter is a macro (`SLIF_SATURATE` in model/slif_model_pkg.sv), and the pure delays of the ring taps, the coarse outputs and the masters are taken by the comparators as earlier latching instants, which needs no delay line. The step is 50 ps. A 4096-sample record then takes about 95 s of CPU on this machine with other runs beside it. At bin 497 of a 1024-sample record the SNDR was 33.130 dB with 20 ps steps, 33.133 dB with 40 ps, 33.122 dB with 50 ps and 33.203 dB with 100 ps (model, first parameter set of the tt block simulations), so 50 ps costs under 0.01 dB. A step whose half is no whole number of picoseconds (25 ps) must not be used, since the 1 ps time precision rounds the tick.

The model now runs in Verilator, which gives the same codes sample for sample with the same 50 ps step and takes about 3 s of CPU for a 4096-sample record after a build of 22 to 25 s (doc/notes/model-verilator.md).
