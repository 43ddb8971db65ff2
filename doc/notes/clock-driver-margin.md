# Clock buffer VCE margin

Every npn of the clock buffer should stay at or below 1.47 V of VCE, 30 mV under the specification's breakdown limit, in a running clock and with the clock stopped or parked at any pair of levels between 1.45 and 1.75 V. The clock receiver is cascoded to meet this, on the 0.82k loads of the note Clock receiver swing and drop. This note gives the causes of the old figures, the change, and the figures of the changed cell. Every figure is schematic.

## How the figures were made

The figures of the first cut (below) come from `signoff sim signoff/slif.toml clock_buffer --corner tt` (and slow, fast), which also runs each corner's supply at -20 and 85 C, and the comparator figures from `signoff sim signoff/slif.toml comparator`. The stopped-clock figures come from a short deck, the clock_buffer bench with its 21 comparator loads but with the clock pins driven through the nine states of the stopped-clock sweep (CLKP and CLKN each at 1.45, 1.6 and 1.75 V, in the order of CLOCK_STATES in tools/gen_bias_benches.py), 10 ns a state with 50 ps moves. You can make it from a clock_buffer run folder by replacing the two clock sources with piecewise-linear ones and the transient with `tran 20p 90n`. It was run with ngspice -b, one thread, at each corner, at tt and at fast with -20 C, and with a fixed maximum step of 2 ps and 1 ps to check that the figures have converged in time step.

## Causes

The receiver pair (xqr1, xqr2) before the cascode hung its loads from AVDD through a shared drop (1.62k, later 1.67k under the 0.82k loads), and its emitters followed the clock pins. Three npn came near the limit, each as the pins became equal.

- The off driver (xqd1 or xqd2) holds its collector at AVDD while its emitters follow the higher receiver output. Its VCE is the shared drop, its Vbe and, for about 30 ps as the pins become equal, most of half the receiver swing, because the receiver output that was high falls to its balanced level before the driver's collector moves. The stopped-clock deck gave 1.5001 V on xqd1 at slow with the bench's options and 1.5051 V with a 2 ps maximum step, 30 ps after CLKP reached CLKN's 1.6 V from 1.45 V.
- With both pins parked at 1.45 V the receiver's emitters sit 0.15 V below their lowest level in a running clock. At 2.7 V and -20 C (ff) the deck gave 1.5290 V on xqr2 as both pins fell to 1.45 V, while the driver reached 1.4938 V in the same run.
- With xqg1 off, no current flows in the mirror's diode, and gc floats up to about 0.4 V below AVDD. When the pins then become equal, ge falls by half the clock swing long before gc follows. The deck gave 1.4927 V on xqg1 at 2.7 V and -20 C.

The receiver and the driver are in series between AVDD and the receiver's emitters, so a shift of the shared drop moves VCE from one to the other, and their sum at 2.7 V and -20 C is about 3.02 V. No drop serves both there. A drop that grows with AVDD (a 7.3k bleeder from the loads' top to VSS under a 0.8k drop) took the slow driver to 1.4615 V in the deck, but it leaves the drop at 2.7 V as it was.

## Change

```
              AVDD
               |
             xrr0  334 ohm
               +---------------- rc (cascode bases)
             xrr4  334 ohm
               +---- rt
          xrr1 |  xrr2          0.82k each, 0.25 V swing
     rn -------+------- rp      to the driver's bases
     |                  |
   xqc1 (rc)          xqc2 (rc)
     |                  |
    rcn --xrc3 60k--   rcp --xrc4 60k-- VSS
     |                  |
   xqr1 (CLKINP)      xqr2 (CLKINN)
     +-------re---------+
             xqr3  300 uA tail
```

- A cascode pair (xqc1, xqc2, Nx=1) sits between the receiver pair and its loads, with the bases at rc, 0.11 V below AVDD. The receiver's collectors now follow rc less one Vbe, so its VCE no longer grows with AVDD, and the shared drop above the loads falls from 0.50 V to about 0.23 V, which takes the same amount off the driver.
- A 60k rppd from each cascode emitter to VSS keeps 20 to 30 uA in each cascode. Without it an idle cascode's emitter floats up by 0.3 V, and the clock lines cross about 5 ps later. An npn sink in its place would see 1.54 V at 2.7 V and 85 C.
- The receiver's loads stay at 0.82k (0.25 V at 300 uA), which still switches the 400 uA driver fully at 85 C.
- An sg13_hv_nmos, 0.3u by 10u with its gate on VBH, bleeds about 0.5 uA from the mirror's diode, so gc stays near the PMOS threshold while xqg1 is off. It adds about 6 mV to the mirror's output.

The cell draws 43 to 70 uA more from AVDD, most of it in the two 60k bleeds. The fault patch tests/faults/clock_receiver_drop.patch types xrr0 ten times as long, which puts the cascode bases about 0.8 V below AVDD, saturates the receiver pair and takes the off driver to about 1.9 V.

## Landed figures

Each figure below comes from `signoff sim signoff/slif.toml BENCH --corner CORNER -j 1` or `-j 2`, one ngspice thread a run, with the merged extracted input core in clock_stopped, on the tree of the commit that lands the cell. signoff runs each corner's supply at -20 and 85 C for the rows that have them (vce_clock_temperature, and for clock_stopped the new rows vce_clock_stopped_temperature and clock_stopped_vbh_temperature). The device that sets each figure was found in copies of the run folders that print every npn's VCE. "Before" is the same bench on the tree before the change (0.25 V swing under the 1.67k drop).

| bench | corner | temperature | vce_max_v | device | highest clock-buffer npn |
| --- | --- | --- | --- | --- | --- |
| clock_buffer | tt | 27 C | 1.1852 V (before 1.3808 V) | xqref (bench) | xqd2, 1.1320 V |
| clock_buffer | tt | -20 C | 1.2775 V (before 1.4219 V) | xqref (bench) | xqd2, 1.1792 V |
| clock_buffer | tt | 85 C | 1.1528 V (before 1.3248 V) | xqd3 | xqd3, 1.1528 V |
| clock_buffer | slow | -20 C | 1.2912 V (before 1.4247 V) | xqref (bench) | xqd2, 1.1698 V |
| clock_buffer | slow | 85 C | 1.0943 V (before 1.3312 V) | comparator preamp input (xc9, pn to pe) | xqd1, 1.0705 V |
| clock_buffer | fast | -20 C | 1.2677 V (before 1.4630 V) | xqref (bench) | xqd3, 1.2527 V |
| clock_buffer | fast | 85 C | 1.4063 V (before 1.3766 V) | xqvbh (bench) | xqd3, 1.3562 V |
| clock_stopped | tt | 27 C | 1.2491 V | xcmplo.xqs5 (slave clock switch) | xqg1, 1.1696 V |
| clock_stopped | tt | -20 C | 1.3070 V | xcmplo.xqs5 | xqd1, 1.2069 V |
| clock_stopped | tt | 85 C | 1.2389 V | xcmplo.xqp3 (preamp tail) | xqd3, 1.1478 V |
| clock_stopped | slow | -20 C | 1.3067 V | xcmplo.xqs5 | xqd1, 1.1985 V |
| clock_stopped | slow | 85 C | 1.1718 V | xcmphi.xqs5 | xqg1, 1.0890 V |
| clock_stopped | fast | -20 C | 1.3087 V | xcmphi.xqa (level shift) | xqg1, 1.2526 V |
| clock_stopped | fast | 85 C | 1.4413 V | xcmplo.xqp3 and xcmphi.xqp3 (overrange preamp tails) | xqd3, 1.3390 V |

In every clock_stopped run VBH stays within 0.001 mV of its running level (vbh_deviation_mv 0 at tt and fast, 0.001 at slow, at each temperature). The parked point that was over the limit before, both pins at 1.45 V at 2.7 V and -20 C, is in the fast run at -20 C, where the receiver pair reaches 1.1219 V (xqr2) against 1.5315 V before, and the cascodes 0.6711 V. The receiver pair's highest VCE in any clock_stopped run is 1.1219 V and the cascodes' 0.6966 V.

The highest figure, clock_stopped at fast and 85 C, is not the clock buffer's: the same bench on the tree before the change, with its benches regenerated, gave 1.44128 V at fast, against 1.4297 V on the first cut's tree. It read 1.44136 V in a copy of its run folder with the step pacer's capacitor tripled (0.3 pF), against 1.44127 V with the bench's 0.1 pF, with the same devices highest.

With the clock running, the clock lines' swing moved by less than 1.3 mV, the clock lines cross 1.9 to 4.1 ps later (27.4 to 49.1 ps after the input) and the DCLK delay moved by less than 4 ps. AVDD's current in the clock_buffer bench grew by 55, 54 and 57 uA at tt (27, -20 and 85 C), 43 and 46 uA at slow (-20 and 85 C), and 68 and 70 uA at fast (-20 and 85 C).

`signoff sim signoff/slif.toml comparator` gave no wrong decision at any corner, a delay of 0.670, 0.723 and 0.590 ns at tt, slow and fast (0.643, 0.723 and 0.590 ns before, from the note Clock receiver swing and drop, section Figures), and a highest VCE of 1.2000, 1.2925 and 1.4051 V.

With the fault patch applied to a copy of the tree, the clock_buffer bench read 1.8695 V at tt, 1.9349 V at -20 C and 1.7944 V at 85 C, so vce_clock fails.

frontend_dc at tt with no mismatch sample (`--samples 0`) starts from the cascoded cell's held levels (twelve nodes, `clock_held_levels` in tools/gen_converter_benches.py, from the clock_buffer bench's operating point at tt with CLKP low) and the ladder taps. Its operating point converged by true gmin stepping after the usual NaN message and failed dynamic stepping, and it gave a peak DNL of 0.1157 LSB, a peak INL of 0.1958 LSB and no D or OVR error. frontend_dc was not run at slow or fast.

## Mismatch draws

The new devices draw mismatch values, so the fixed-seed set is drawn anew from the clock buffer on, which takes in the fine and overrange comparators. On the draws of the first cut, sample 9 of frontend_dc put the first transition below -390 mV and left OVR low at +410 mV (ovr_errors = 1), which failed the overrange_mismatch row, and the peak INL over the set moved from sample 19 to sample 13 at 0.6249 LSB. That comes from the overrange thresholds, which follow the ladder's span, and not from the receiver. With the landed cell and the rest of the redraw (front-end-mismatch-contributors.md), the whole `.ci/run` of commit 067fe95 (CI runs and run-time levers, CI with the redraw) met every mismatch row on the new draws. In its first run the fast corner lost the operating point of clock_stopped and frontend_ac, and converter_sine stopped with 'timestep too small' 80 ps into its first clock edge; the benches now start the clock buffer at its held levels as frontend_dc does (frontend-dc-operating-point.md).

## Figures of the first cut

The cascoded cell was first committed in 79249ad and taken out again in 24eba4e. It is electrically the cell landed now, on the loads it had then. The figures of this section and the next are from that cut, with the landed receiver before it as "before".

In the stopped-clock deck the highest VCE of any clock-buffer npn, with the device that sets it, is as follows (bench options, `tran 20p 90n`).

| point | before | after |
| --- | --- | --- |
| tt, 2.5 V, 27 C | 1.4492 V (xqd1) | 1.1514 V (xqd1) |
| tt, 2.5 V, -20 C | 1.4976 V (xqd1) | 1.1994 V (xqd1) |
| slow, 2.3 V, -20 C | 1.5001 V (xqd1) | 1.1868 V (xqd1) |
| fast, 2.7 V, 85 C | not run | 1.3660 V (xqd3) |
| ff, 2.7 V, -20 C | 1.5290 V (xqr2) | 1.2713 V (xqd3) |

With a fixed maximum step the same deck gave these figures.

| point, device | bench options | 2 ps | 1 ps |
| --- | --- | --- | --- |
| slow before, xqd1 | 1.5001 V | 1.5051 V | not run |
| ff at -20 C after, xqd3 | 1.2713 V | 1.2716 V | 1.2716 V |
| ff at -20 C after, xqd1 | 1.2073 V | 1.2167 V | 1.2172 V |
| ff at -20 C after, xqg1 | 1.2350 V | 1.2373 V | 1.2372 V |
| slow after, xqd1, run to 41 ns | 1.1868 V | 1.1971 V | not run |

In the same deck the bench's own copy of the VBH follower (xqvbh, outside the cell) reaches 1.5167 V at 2.7 V and -20 C, both before and after the change.

`signoff sim signoff/slif.toml clock_buffer` gave these figures for vce_max_v, the highest VCE of any npn in the bench, before and after.

| corner | at the corner's temperature | at -20 C | at 85 C |
| --- | --- | --- | --- |
| tt before | 1.4056 V | 1.4523 V | 1.3451 V |
| tt after | 1.1857 V | 1.2772 V | 1.1463 V |
| slow before | 1.4556 V | same as the corner | 1.3670 V |
| slow after | 1.2909 V | same as the corner | 1.0944 V |
| fast before | 1.3795 V | 1.4540 V | same as the corner |
| fast after | 1.4070 V | 1.2711 V | same as the corner |

After the change these figures are set by npn outside the cell. At fast it is the bench's VBH follower (xqvbh), and the highest clock-buffer npn is the driver's tail xqd3 at 1.348 V, just after the first clock edge. At slow it is the bench's reference transistor (xqref), and the highest clock-buffer npn is the line follower xqe2 at 1.156 V. These two attributions come from copies of the run folders with every npn measured on its own. The clock line levels moved by less than 0.2 %, the DCLK delays by less than 1 % and the DCLK duty cycle by less than 0.2 points. The clock lines cross 0.4 to 2.0 ps later (1.6 to 5.3 %), 43.0 ps after the input at slow, 37.0 ps at tt and 32.1 ps at fast. AVDD's current grew by 43 uA at slow, 55 uA at tt and 70 uA at fast.

`signoff sim signoff/slif.toml comparator` gave no wrong decision at any corner, and a delay of 0.669, 0.722 and 0.588 ns at tt, slow and fast, against 0.643, 0.722 and 0.589 ns before. At tt the largest delay comes from the first sampling edge after the start, which begins from the operating point, and it grew from 0.641 to 0.669 ns. The six later edges give 0.555 to 0.642 ns, within 1 ps of before (a copy of the tt run folder with the old cell).

In the stopped-clock deck at fast the bench's VBH follower reaches 1.6207 V after the change. That figure belongs to the bench's copy of the bias block, and the deck was not run at fast before the change.

## The whole converter with the first cut

These runs are ngspice -b on one thread, in run folders written as signoff writes them, with the extracted input core with merged units, the final cell, and the benches' step options of the step study (doc/notes/transient-step-study.md), which include the step pacer in clock_buffer and comparator.

| bench | tt | slow | fast |
| --- | --- | --- | --- |
| clock_stopped vce_max_v | 1.2488 V | 1.2990 V | 1.4297 V (overrange preamp tails), runs to its end |
| clock_stopped vbh_deviation_mv | 0.000 | 0.001 | 0.000 |
| bias_loop phase_margin_deg | 76.49 | 79.29 | 73.36 |
| converter_sine vce_max_v, first 40 ns | 1.2390 V | 1.2680 V (1.2683 V with the tighter step setting) | 1.4377 V (overrange preamp tail) |
| converter_ramp, first 30 ns | | | operating point converges, 1.4280 V |
| clock_buffer vce_max_v | 1.1852 V | 1.2912 V | |
| comparator vce_max_v | | 1.2925 V | |

The operating points converged at every corner. With the fault patch the clock_buffer bench reads 1.8695 V at tt. The stopped-clock deck above was not rerun with the pacer.
