# IREF source on another supply at power-up

The datasheet's first power-up rule lets IREF be switched on while AVDD is at or below 1.4 V, and its reason was that below 1.4 V no npn can see more than 1.5 V. The Ports table asked only that the receiver's source hold 100 uA with its output at up to 2.03 V, and named no supply for it. A receiver that biases SLIF from a bandgap and mirror on another rail (3.3 V, for example) kept to every rule as written.

A transient run at slow (ss with the worst-case resistor, capacitor and HBT models, AVDD 2.3 V, DVDD 1.14 V, -20 C), with the extracted input core and the other cells' schematics, drove IREF (91.6 uA, 1.2 V over the rppd resistor at slow) from a current source on a separate 3.3 V rail. AVDD and DVDD ramped from 0 V to full in 200 ns, held 400 ns and ramped down in 200 ns, REFT followed AVDD less 0.25 V up to 1.6375 V through 2 ohm, the clock was parked with both pins at 1.6 V, and the input was balanced at the nominal common mode through 50 ohm a side. IREF was switched on between AVDD = 0.3 V and 1.0 V. The deck is not kept in the project, and it was not run again for this note.

| figure | value |
| --- | --- |
| IREF pin with AVDD at 1.075 V | 1.688 V |
| VBH at that time | 0.707 V |
| highest VCE of the VBH reference units (xbias.xqr1_1 to xqr1_4), 93.5 ns into the ramp | 1.562 V |

Cause: at that AVDD the VBH follower (xbias.xqf1) cannot yet lift VBH, so a source that is not bounded by AVDD drives the pin one junction above AVDD. The reference units hang from the pin through the diode xqr1d and carry its level, past the 1.5 V limit. A source on AVDD cannot drive the pin above AVDD. That is the source the powerup bench models (a PMOS output on AVDD), and its highest VCE is 1.364, 1.460 and 1.397 V at tt, slow and fast (whole CI run of commit d8fa2b7, extracted core). The powerup bench never drove the pin from another supply, so it could not show this case.

Fix: the circuit is unchanged. The datasheet's Ports table now requires the receiver's IREF source to run from AVDD, so that the pin never rises above AVDD, and the first power-up rule gives that as its reason and says what a source on another supply does.
