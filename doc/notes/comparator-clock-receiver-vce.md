# Clock receiver VCE at the fast corner

The first clock buffer shared a 0.4 V drop above the receiver's 0.4 V collector swing. Its bench printed vce_max_v = 1.448 V at 2.7 V and 85 C, on the receiver pair.

Cause: the receiver's emitters follow CLKINP and CLKINN at about 1.6 V less one Vbe, whatever AVDD is, while its collectors hang from AVDD. At each input crossing the emitters dip about 0.12 V and the collector top rises about 0.05 V, which adds to the static 1.32 V. Raising the drop helps the receiver but hurts the driver, whose VCE is the same drop plus one Vbe and is worst at 2.3 V and -20 C.

Fix: the shared resistor now drops 0.45 V and the receiver's swing is 0.35 V. The receiver reaches 1.40 V at the fast corner and the driver 1.42 V at the slow corner. Driver transistors of Nx=2 were tried and dropped, because their Miller load slowed the receiver's rising edge, which moved the crossing lower and raised the driver's VCE by 40 mV.
