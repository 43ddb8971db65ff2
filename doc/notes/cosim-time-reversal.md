# Icarus time reversal in the converter benches

The first converter runs printed 'Error: time reversal (...) in Icarus Shim VPI!' a few to 18 times a run, each 3 to 6 ps, and the sign-off voids any run whose log holds an error.

Cause: when ngspice rejects a time step after the encoder has been advanced, it backs up in time, and Icarus cannot. The shim reports a step back of more than one Verilog time unit, which was 1 ps.

Fix: the encoder and its d_cosim wrapper use `timescale 1ns / 100ps`, so a step back shorter than 100 ps, which is twice the benches' largest time step, stays within one time unit. The encoder's events are 5 ns apart, so 100 ps resolution does not move a capture.
