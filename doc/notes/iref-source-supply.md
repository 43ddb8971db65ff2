# IREF source on another supply at power-up

The datasheet's first power-up rule lets IREF be switched on while AVDD is at or below 1.4 V, and its reason was that below 1.4 V no npn can see more than 1.5 V. The Ports table asked only that the receiver's source hold 100 uA with its output at up to 2.03 V, and named no supply for it. A receiver that biases SLIF from a bandgap and mirror on another rail (3.3 V, for example) kept to every rule as written. The powerup bench takes its IREF from a PMOS output on AVDD, so it never showed this case.

The runs are copies of powerup's deck at slow (ss with the worst-case resistor, capacitor and HBT models, 2.3 V, 1.14 V, -20 C, extracted core) from the whole `.ci/run` of commit 892e105, each run by ngspice -b on one thread with signoff's start-up file. In each copy, AVDD and DVDD rise from 0 V in 200 ns or 2 us, hold 400 ns and fall in the same time, and IREF (the bench's 1.2 V over rppd) is switched on while AVDD passes 0.3 to 1.0 V and stays on. REFT follows AVDD less 0.25 V up to 1.6375 V through 2 ohm, and both clock pins (1.6 V) and both inputs (VCM) are held through 50 ohm and never above AVDD. The decks are not kept in the project. Within each ramp time, the only difference is the rail that the IREF source's output runs from, 3.3 V or AVDD.

| ramp | IREF source on | highest VCE | device | when |
| --- | --- | --- | --- | --- |
| 200 ns | 3.3 V | 1.593 V | VBH reference units, xbias.xqr1_1 to xqr1_4 | over 1.5 V from AVDD = 1.10 V rising (IREF pin 1.62 V, VBH 0.64 V) to the end of the fall |
| 200 ns | AVDD | 1.566 V | xbias.xqm1 (the reference units 1.492 V) | AVDD 1.68 V rising (doc/notes/avdd-fast-ramp.md) |
| 2 us | 3.3 V | 1.624 V | VBH reference units | over 1.5 V from AVDD = 0.59 V rising (IREF pin 1.51 V, VBH 0.55 V) to the end of the fall |
| 2 us | AVDD | 1.460 V | VBH reference units | AVDD 1.50 V rising, never over 1.5 V |

With the source on the 3.3 V rail, the IREF pin rose up to 0.56 V above AVDD during the 200 ns ramp and up to 0.98 V above it during the 2 us ramp. The highest VCE came during the fall, with AVDD under 0.35 V and the pin still at 1.6 V. With the source on AVDD, the pin stays below AVDD while AVDD rises. Tighter step control moved each figure by less than 1 mV: 0.125 and 0.25 ns of maximum step in place of 0.25 and 0.5 ns for the 3.3 V source, and 0.25 ns in place of 1 ns for the AVDD source at 200 ns. With a 1 ns maximum step, the 200 ns run with the 3.3 V source stopped at 158 ns with 'timestep too small' at xcore.xqcp9. By then it had reached 1.553 V in the reference units.

Cause: the reference units hang from the IREF pin through the diode xqr1d. While AVDD is low, VBH stays low (0.55 to 0.64 V when the units pass 1.5 V). A source whose output is not bounded by AVDD then drives the pin above AVDD, and the reference units carry it. Changing only the source's rail separates this cause, at both ramp times.

Fix: the circuit is unchanged. The datasheet's Ports table now requires the receiver's IREF source to run from AVDD, so that the pin never rises above AVDD. The first power-up rule gives this as its reason and says what a source on another supply does.
