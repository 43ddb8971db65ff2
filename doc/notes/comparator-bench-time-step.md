# Bench time step

The first clock buffer bench ran `tran 5p`, and 8 clock cycles with 19 comparators took nearly 4 minutes.

Cause: with no maximum step given, ngspice limits the step to the print step, so the run took about 1,000 time points a cycle where the circuit needed far fewer.

Fix: the benches run `tran 20p`, about 300 points a cycle, and add KLU. Delays moved by less than 5 ps and each bench now runs in about 70 s at one corner.
