# Clock receiver VCE at the fast corner

The first clock buffer shared a 0.4 V drop above the receiver's 0.4 V collector swing. Its bench printed vce_max_v = 1.448 V at 2.7 V and 85 C, on the receiver pair.

Cause: the receiver's emitters follow CLKINP and CLKINN at about 1.6 V less one Vbe, whatever AVDD is, while its collectors hang from AVDD. At each input crossing the emitters dip about 0.12 V and the collector top rises about 0.05 V, which adds to the static 1.32 V. Raising the drop helps the receiver but hurts the driver, whose VCE is the same drop plus one Vbe and is worst at 2.3 V and -20 C.

Fix: the shared resistor now drops 0.45 V and the receiver's swing is 0.35 V. The receiver reaches 1.40 V at the fast corner and the driver 1.42 V at the slow corner. Driver transistors of Nx=2 were tried and dropped, because their Miller load slowed the receiver's rising edge, which moved the crossing lower and raised the driver's VCE by 40 mV.

## At 2.7 V and -20 C

The three locked corners never combine the highest supply with the lowest temperature. Run there through `at`, the clock_buffer bench printed vce_max_v = 1.503 V on the receiver pair (`signoff sim signoff/slif.toml clock_buffer --corner fast --at temp=-20`).

Cause: at -20 C the receiver's Vbe is about 0.15 V higher than at 85 C, so its emitters sit that much lower under the same 1.75 V clock high level, while the collectors still hang 0.45 V below 2.7 V.

Fix: the shared resistor is now 1.62k (0.49 V), and the receiver pair is Nx=2, which lowers its Vbe by about 18 mV and so raises the emitters. A 1.75k drop with Nx=1 was tried first and moved the peak to the driver (1.489 V at the slow corner), because the driver's VCE grows by what the receiver's loses. With both changes the worst figure over the three corners and the two added temperatures is 1.461 V, on the driver at 2.7 V and -20 C, and the slow corner gives 1.454 V. The rows vce_clock_temperature, vce_frontend_temperature and input_headroom_temperature hold every corner's supply at -20 and 85 C.
