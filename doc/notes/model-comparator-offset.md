# Comparator offsets from a 5 mV sweep

The model reads each comparator's offset as its input where its master crosses zero in the DC sweep. Taken by linear interpolation of the master between sweep points, the first bench run at slow gave offsets of 3.4 to 3.7 mV on C24, C40 and W and up to 1.1 mV on the fine comparators, where tt gave under 0.1 mV and the netlist draws no mismatch. With those offsets the model put 2 of 4096 codes 32 codes off near Nyquist at slow (27.6 dB).

Cause: at -20 C the masters saturate within one 5 mV step of the input, so a straight line between the two points around a crossing can miss the crossing by a few millivolts of input, and the comparator input there by three to four times as much.

Fix: the crossing is found on atanh(m / M) of the master, with M its largest output over the sweep, which is close to linear in the input for a tanh-like latch (`balance_point` in model/fitting.py). The offsets at slow are now 0.26 mV at most on the coarse comparators and 0.04 mV on the fine ones, and the Nyquist record at slow has no such errors (31.8 dB). The transistor levels that transition_error_lsb compares with are still read as frontend_dc reads them, by straight lines between the masters' points; at tt that differs from the atanh reading by about 0.002 LSB.
