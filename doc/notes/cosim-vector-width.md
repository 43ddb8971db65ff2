# d_cosim ports wider than 32 bits

The first SLIF8 converter run (converter8_short at tt, by hand) read code 0 with OVR low at every sample, while every comparator toggled and DCLK and RST_N were right. encoder8's d_cosim wrapper took its 42 inputs (RST_N, the clock, 8 coarse and 32 fine comparators) as one vector, as SLIF's wrapper takes its 23.

Cause: with Icarus (simulation="ivlng") d_cosim carries at most 32 bits a port. A pass-through wrapper of one 42-bit input showed bits 0 to 31 at its outputs and bits 32 to 41 always low, so encoder8 saw its reset held and the clock stopped. The same pass-through with a 10-bit and a 32-bit port passed every bit, the nodes of the bracket going to the ports in their order, the first node of each port to its MSB.

Fix: benches/encoder8_cosim.sv takes RST_N, the clock and the coarse bits on a 10-bit port and the fine bits on a 32-bit one, with the deck's node order unchanged. A digital deck of the wrapper with the pattern of code 2 then read D = 2.
