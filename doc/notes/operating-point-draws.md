# Operating points that depend on the mismatch draw

The VBH reference in the bias cell takes IREF through a diode-connected npn (xqr1d) into cr1, the common collector of the four reference units xqr1_1 to xqr1_4, whose bases are VBH. The follower xqf1 drives VBH from IREF. The units run with their collector and base nearly at one level, because the diode's Vbe and the follower's Vbe cancel. Without mismatch at tt, IREF is at 1.918 V, VBH at 1.140 V and cr1 at 1.126 V, 14 mV under VBH, and at fast cr1 sits about 10 mV under VBH. The loop has one solution, and in the failing draws every starting state that converged reached the same one.

## Failing draws

Every run below used the extracted input core, unit by unit, with the other cells as schematics, as in CI.

| run | result |
| --- | --- |
| gain_offset at tt, 100 draws with seed 1009, as landed | 100 of 100 converged, offset sigma 0.7495 mV |
| frontend_dc at fast, sample 8 of CI's fixed set, as landed | lost: dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped with 'Timestep too small; vpath = 0: trouble with xslif.xbias.xqr1d' |
| gain_offset at tt, sample 18 of seed 1009, with IREF, VBH and cr1 started at 1.92, 1.14 and 1.12 V by .nodeset | lost in the same way, 'trouble with xbias.xqr1d' at vd = -0.033 |

The first row used `signoff sim signoff/slif.toml gain_offset --corner tt --samples 100 --seed 1009 -j 3`, so the lost gain_offset draw of the review was not reproduced on this tree. The third row is the same failure, made by a first version of the fix. Sample 8 at fast was run as signoff writes it, in a copy of sample 1's run folder with `.option seed=8`, which is the only line in which signoff's sample folders differ.

## Tries

Each try is one change to a copy of the failing deck, run with `SPICE_USERINIT_DIR=<run folder>/spice ngspice -b` on one thread. On sample 8 at fast the sweep was replaced by `op` at its first point, a balanced input, except in the last row. Every run that converged did so by true gmin stepping after dynamic gmin stepping had failed, as the converged samples do, unless the table says otherwise.

| try on sample 8 at fast | operating point | IREF, VBH, cr1 (V) |
| --- | --- | --- |
| as drawn | failed every fallback, the last iterate has IREF, VBH and cr1 near -8 kV | |
| mm_ok=0 on xqr1d | converged | 1.78326, 1.06967, 1.05531 |
| mm_ok=0 on xqf1 | converged | 1.78130, 1.06924, 1.05334 |
| .nodeset of IREF, VBH, cr1 and the follower's collector at sample 1's levels at fast | converged | 1.78697, 1.06924, 1.05901 |
| .nodeset of cr1 alone at 1.055 V | converged | 1.78697, 1.06924, 1.05901 |
| .nodeset of IREF and VBH alone | converged | 1.78697, 1.06924, 1.05901 |
| .nodeset of IREF, VBH and cr1 near their tt levels (1.92, 1.14 and 1.12 V) | converged | 1.78697, 1.06924, 1.05901 |
| 1 Mohm from IREF to cr1, for diagnosis only | converged | 1.78697, 1.06924, 1.05925 |
| .nodeset of cr1 alone at 1.12 V, in the whole deck with its sweep and post script | converged, 721 points | DNL 0.4345 LSB, INL 0.4142 LSB, no OVR error |

| try on sample 18 of gain_offset at tt (with IREF, VBH and cr1 at 1.92, 1.14 and 1.12 V it failed) | result |
| --- | --- |
| without any nodeset, as landed | converged, offset 0.11674 mV |
| .nodeset of cr1 alone at 1.12 V | converged, 0.11674 mV |
| .nodeset of IREF and cr1 | converged by direct Newton, 0.11674 mV |
| no nodeset, 1 Mohm from IREF to cr1, for diagnosis only | converged, 0.11675 mV |

Note that mm_ok=0 on one device is not a test of that device alone, because the draws of the devices after it moved as well (with mm_ok=0 on xqr1d the units' emitters moved by up to 2.4 mV). The two mm_ok rows therefore show only that a changed draw converges.

## Cause

At the zero starting state every junction of the VBH reference is off. IREF's 100 uA then has no path but gmin and the 10 Gohm node shunt, and cr1 lies between two junctions that are both off, the diode's emitter and the units' collectors, so it is held by gmin alone. Gmin stepping must then bring the loop up from cut-off together with the thousands of core devices on VBH, and for some draws the iteration diverges instead. A level for cr1, or a resistive path for it, removed the failure in both draws, and every nodeset gave the same solution to the printed digit. The first fix below shows that this is not the whole cause, which is not isolated. Because any change to the netlist redraws the devices after it, which draw fails moved with every change before.

A level for VBH is no cure. With VBH held at 1.14 V while the emitters of the sinks on it start at zero, sample 18 of gain_offset failed where it had converged without it. The likeliest reading, not shown directly, is that the first iterations then put the whole line's Vbe across hundreds of sinks at once.

## Starting cr1 at 1.12 V

A first fix started cr1 at 1.12 V, near its tt level, by `.nodeset v(xbias.cr1)=1.12` in every SLIF bench that draws mismatch (frontend_dc, ladder_offset, gain_offset, folder_offset and comparator_offset, commit a7485f4). It fixed both failing draws but lost another, so it was taken back (commit 9044f44).

| run with cr1 started at 1.12 V | result |
| --- | --- |
| gain_offset at tt, 100 draws with seed 1009 (`signoff sim signoff/slif.toml gain_offset --corner tt --samples 100 --seed 1009 -j 2`) | 100 of 100 converged, every printed offset the same as without the level, sigma 0.7495 mV |
| frontend_dc at fast, sample 8 | converged, DNL 0.4345 LSB, INL 0.4142 LSB, no OVR error |
| frontend_dc at fast, no mismatch | converged, DNL 0.3357 LSB, INL 0.4817 LSB, as in the note INL over the mismatch set at the fast corner |
| frontend_dc at fast, samples 1 to 5 and 7 | converged, no OVR error |
| frontend_dc at fast, sample 6 | lost, 'trouble with xslif.xbias.xqr1d' at vpath = 0, where without the level it converges with DNL 0.4294 LSB and INL 0.5856 LSB |
| frontend_dc at fast, sample 6, IREF at 1.92 V and cr1 at 1.12 V | converged, DNL 0.4294 LSB, INL 0.5856 LSB, the figures of the run without any nodeset |
| frontend_dc at fast, sample 8, IREF at 1.92 V and cr1 at 1.12 V | converged, DNL 0.4345 LSB, INL 0.4142 LSB |
| frontend_dc at fast, sample 6, no nodeset, 1 Mohm from IREF to cr1 | converged, DNL 0.4294 LSB, INL 0.5856 LSB |

A fixed starting level therefore moves which draw fails, as every earlier change did, and the cause above is not the whole story. The two candidates that converged in every draw tried (samples 6 and 8 at fast and sample 18 of gain_offset) are IREF and cr1 started together and a resistive path for cr1 in the circuit. Either needs the 100 gain_offset draws and CI's 20 samples at tt and at fast before it can land, and the resistor moves every later draw.

With cr1 started at 1.12 V, the nominal runs at tt without mismatch were run before and after from the same run folders, which differ only in the nodeset line. Every printed figure of frontend_dc was the same (peak INL 0.1958 LSB, peak DNL 0.1157 LSB, LSB 12.5298 mV), and its transfer table moved by at most 5.6 nV.

| bench at tt | before | after |
| --- | --- | --- |
| gain_offset, offset_mv, no mismatch | -0.00748 | -0.00748 |
| folder_offset, offset_mv, no mismatch | -0.00409957 | -0.00409975 |
| comparator_offset, offset_mv, no mismatch | 3.69213e-07 | 3.69252e-07 |
| ladder_offset, tap_error_mv, no mismatch | -4.51384e-05 | -4.51393e-05 |
| folder_offset, offset_mv, samples 1 and 2 | -0.0288738, 0.148773 | -0.0288738, 0.148773 |
| comparator_offset, offset_mv, samples 1 and 2 | -0.670126, 3.65009 | -0.670126, 3.65009 |
| ladder_offset, tap_error_mv, samples 1 and 2 | 0.2692331, -0.1438987 | 0.2692369, -0.1439055 |

The judged figures therefore move by no more than the Newton tolerance. folder_offset also prints its other three crossings, and in sample 1 two of them moved by 0.022 and 0.023 mV (0.913 to 0.935 mV and 0.853 to 0.830 mV), where sample 2 and the nominal run gave the same values.

## The path across the diodes

The fix that landed is in the circuit. The bias cell has 100k of rhigh across the VBH reference's collector diode (xrr1d, from IREF to cr1), so that at the zero start cr1 has a DC path and gmin no longer holds it alone. The runs below also had the same path across the VBL reference's diode (xrr2d, from irl to cr2), which was taken out afterwards: in the powerup deck of the CI run of commit e8bb6d3 at slow it gave the VBL reference (xbias.xqr2) 1.489 V of VCE, 11 mV under the limit, where the reference units of VBH, behind xrr1d, reach 1.459 V and the ladder sinks 1.455 V (every device's VCE printed from a copy of that deck). Each resistor bypasses about 8 uA of its diode's 100 uA and moves no reference current, because the reference units still take all of IREF through the diode and the resistor together: a scratch deck of the bias cell with replica tails gave the same stage and folder tail currents to five digits at -20, 27 and 85 C. The resistors add devices, so every later draw moved, and these runs are of the redrawn front end with the folder change of the note on edge transitions over temperature, on commit e8bb6d3. That commit also had 600 ohm in every folder tail's collector, which was taken out afterwards (doc/notes/folder-tail-series-resistor.md), so the landed circuit draws another set, on which these runs have not been repeated:

| run | result |
| --- | --- |
| gain_offset at tt, 100 draws with seed 1009 (`signoff sim signoff/slif.toml gain_offset --corner tt --samples 100 --seed 1009 -j 2`) | 100 of 100 converged, offset sigma 0.762 mV, in 25 minutes of wall time and 44 CPU minutes |
| frontend_dc at fast, CI's 20 samples (`make mismatch_fast`) | 20 of 20 converged |
| frontend_dc at slow, CI's 20 samples (`make mismatch_slow`) | 17 of 20: sample 12 failed every fallback of the operating point, and samples 15 and 16 converged there and then lost a point of the sweep (at vpath = 2.5 mV in sample 16) through every fallback; ngspice named xslif.xbias.xqr1d each time, after 'singular matrix' at the internal node of a core resistor (n.xslif.xcore.x140.nr1#i1, stage 10's load, in sample 12) |

CI's 20 samples at tt are in the CI run that the README records.

Two bench settings were tried on copies of the three lost slow samples, and neither is landed, because neither has been run on the whole sets:

| try at slow | result |
| --- | --- |
| sample 12, IREF and cr1 started at 2.03 and 1.21 V by .nodeset, the slow levels | operating point and the whole sweep converged, with three fallbacks to gmin stepping |
| sample 15, `.option itl2=500` (500 Newton iterations a sweep point in place of 50) | the whole sweep converged, with five fallbacks |
| sample 16, `.option itl2=500`, with and without the starting levels | passed the point where it had failed and was still sweeping when stopped after 25 minutes |

The likeliest reading, which these runs do not show directly, is that at -20 C a sweep point that starts next to a point of hard convergence in the self-heated core (the 'singular matrix' at a core resistor's internal node) needs more Newton iterations than the default allows, and the gmin stepping that follows cannot always recover it.

## Newton iterations a gmin step

In the whole CI run of commit b04d6f7, the landed circuit without the series resistors and the VBL path, clock_stopped lost its operating point at fast (ff, 2.7 V, 85 C; the corner's deck and its 85 C point are one deck): direct Newton failed with 'singular matrix', dynamic gmin stepping failed, true gmin stepping failed after 'singular matrix' at the internal node of a core resistor (xcore.x140, stage 10's load) and at a stage's tail emitter, source stepping failed, and the transient operating point stopped at xbias.xqr1d. Copies of that deck with the transient cut to 0.2 ns, run with `SPICE_USERINIT_DIR` on one thread, each with one change:

| try on clock_stopped at fast | operating point | CPU |
| --- | --- | --- |
| as run | failed every fallback | 25 s |
| `.option itl1=500` (direct Newton's limit) | failed every fallback | 23 s |
| `.option gminsteps=20` (ngspice's older gmin stepping) | failed every fallback | 1 s |
| IREF and cr1 started at 1.79 and 1.06 V, the fast levels | failed every fallback | 26 s |
| `.option rshunt=1e10` | converged by true gmin stepping | 22 s |
| `.option itl2=500` | converged by true gmin stepping | 98 s |

itl2 is ngspice's limit of Newton iterations at each point of a DC sweep, and also at each step of gmin stepping, 50 unless set. With 500, true gmin stepping completed where with 50 its steps ran out of iterations and it gave up, so the failure is that limit, met by an operating point that needs about 2,400 iterations in all (the tool notes). The same change converged the slow sample 15 of the sets above. The solution is the same: at tt the operating point with and without the change gave IREF, VBH, VBL, VCAS, LT16, a folder output, a ring tap and a slave latch's node to the printed digit. With it, the operating points of every other clock_stopped deck of that run converged too (tt, slow and fast at their own temperature and at -20 and 85 C, 31 to 112 s each against about 20 s before), and the whole fast deck ran to its end, 1.4413 V of highest VCE and VBH held to 0 mV.

clock_stopped now sets itl2 = 500. In a transient itl2 bears only on the operating point, because the time steps have their own limit (itl4), so the change costs only the operating point's time. The 10 Gohm node shunt, which converged the same deck, stays where it was (frontend_dc, gain_offset and the block benches) and is not added to clock_stopped, because itl2 changes nothing in the circuit.

In a DC sweep itl2 is every point's limit too, and there it is dear. Commit 442aef0 also set it in frontend_dc and gain_offset, and in that commit's CI run frontend_dc took 6.9 CPU minutes at tt and 8.2 to 9.5 for the samples, against 2.0 and 1.9 in the run of commit b04d6f7, while converter_sine took 11.5 against 10.0 (the run shared the machine with the long records, which accounts for about that 15 %). Points that fail within 50 iterations and fall back to gmin stepping instead iterate up to 500 times. So frontend_dc and gain_offset do not set it (commit aaf31d6), and their figures are the same either way, because the solution is the same. With it, on commit 442aef0:

| run with itl2 = 500 in frontend_dc and gain_offset (commit 442aef0) | result |
| --- | --- |
| CI's 20 samples at tt (that commit's CI run) | 20 of 20 converged |
| CI's 20 samples at fast (`make mismatch_fast`'s run) | 20 of 20 converged |
| CI's 20 samples at slow (`make mismatch_slow`'s run, stopped after 15) | 13 converged within signoff's 20 minutes of wall time; samples 1 and 9, which started while the CI run held the machine at a higher priority, passed it, and sample 1, run again by hand in its folder, converged in 739 s of CPU (peak DNL 0.3465, INL 0.4920 LSB, no OVR error); each slow sample took about 12 to 17 CPU minutes against about 5 without the option |
| gain_offset at tt, 100 draws with seed 1009 | 100 of 100 converged, offset sigma 0.758 mV |

The sets on the landed benches, without itl2 in frontend_dc and gain_offset, are below.

| run on the landed benches (commit aaf31d6, extracted core) | result |
| --- | --- |
| frontend_dc at slow, CI's 20 samples (`make mismatch_slow`'s run, four jobs) | 20 of 20 converged, 31.3 minutes of wall time and 100.8 CPU minutes |
| frontend_dc at fast, CI's 20 samples (`make mismatch_fast`'s run, three jobs) | 20 of 20 converged, 19.9 minutes and 50.0 CPU minutes, every figure as with itl2 |
| gain_offset at tt, 100 draws with seed 1009 (`signoff sim signoff/slif.toml gain_offset --corner tt --samples 100 --seed 1009 -j 1`) | 100 of 100 converged, offset sigma 0.758 mV, 42 minutes and 42 CPU minutes with the core's extraction |

CI's 20 samples at tt and every clock_stopped deck are in the CI run that the README records. The cause of the lost operating points is therefore the iteration limit at the zero start, met in the deck with the clock held, together with the cr1 node that gmin alone held before the 100k path; neither depends on a draw, which is why the failing run moved with every change of the netlist.
