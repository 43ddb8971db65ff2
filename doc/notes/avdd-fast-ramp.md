# A fast AVDD ramp takes the VBL mirror's npn over 1.5 V

The power-up rules give the order of AVDD, DVDD, IREF and REFT but no limit on how fast AVDD may rise. The powerup bench rises by 1.4 V in 1 us at its steepest. A 200 ns ramp to 2.3 V at slow takes xbias.xqm1, the npn under the VBL reference's PMOS mirror, to 1.566 V from collector to emitter, with the IREF source on AVDD as the datasheet requires.

The runs are the copies of powerup's deck at slow from the whole `.ci/run` of commit 892e105 that are described in doc/notes/iref-source-supply.md, with the IREF source on AVDD. The only difference between them is the ramp time. IREF is switched on while AVDD passes 0.3 to 1.0 V in both, so its switch-on moves with the ramp.

| AVDD ramp, 0 to 2.3 V | highest VCE | device | AVDD then | IREF pin and VBH with AVDD at 1.68 V rising |
| --- | --- | --- | --- | --- |
| 200 ns | 1.566 V (1.5656 V with 1 ns of maximum step, 1.5663 V with 0.25 ns) | xbias.xqm1, over 1.5 V while AVDD rises from 1.59 to 1.73 V | 1.68 V rising | 1.582 V and 0.740 V |
| 2 us | 1.460 V (the same to 0.1 mV with 0.5 and 0.25 ns) | VBH reference units, never over 1.5 V | 1.50 V rising | 1.612 V and 0.792 V |

Cause: the ramp rate. Nothing else changed between the two runs, and at 200 ns VBH is 52 mV lower at the same AVDD. The collector of xqm1 hangs through an rppd resistor (1 by 11.3 um) from the gate of the PMOS mirror's diode (pg), which follows AVDD. How much of the 1.566 V that path sets, and how much VBH's lag sets, was not separated by a run. No run was made at tt or fast, at another ramp time, or with the powerup bench's REFT and clock sources in place of these.

Fix: none yet. The datasheet's power-up rules still set no limit on the AVDD ramp, so they allow a ramp at which the specification's 1.5 V limit is broken. The paragraph under those rules and the power-up row of the results, in the datasheet and the README, say that the powerup bench ramps AVDD by at most 1.4 V a microsecond and that the 200 ns ramp above fails at slow with 1.566 V. The fault stands open in signoff/pending (avdd_ramp_rate) until the datasheet gives a tested limit on the ramp or the bias cell holds 1.5 V at any ramp.
