# Clock buffer VCE margin

Every npn of the clock buffer should stay at or below 1.47 V of VCE, 30 mV under the specification's breakdown limit, in a running clock and with the clock stopped or parked at any pair of levels between 1.45 and 1.75 V. This note gives the causes of the old figures, the change, and the figures of the changed cell. Every figure is schematic.

## How the figures were made

The block figures come from `signoff sim signoff/slif.toml clock_buffer --corner tt` (and slow, fast), which also runs each corner's supply at -20 and 85 C, and the comparator figures from `signoff sim signoff/slif.toml comparator`. The stopped-clock figures come from a short deck, the clock_buffer bench with its 21 comparator loads but with the clock pins driven through the nine states of the stopped-clock sweep (CLKP and CLKN each at 1.45, 1.6 and 1.75 V, in the order of CLOCK_STATES in tools/gen_bias_benches.py), 10 ns a state with 50 ps moves. You can make it from a clock_buffer run folder by replacing the two clock sources with piecewise-linear ones and the transient with `tran 20p 90n`. It was run with ngspice -b, one thread, at each corner, at tt and at fast with -20 C, and with a fixed maximum step of 2 ps and 1 ps to check that the figures have converged in time step.

## Causes

The old receiver pair (xqr1, xqr2) hung its loads from AVDD through a shared 1.62k, and its emitters followed the clock pins. Three npn came near the limit, each as the pins became equal.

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

- A cascode pair (xqc1, xqc2, Nx=1) sits between the receiver pair and its loads, with the bases at rc, 0.11 V below AVDD. The receiver's collectors now follow rc less one Vbe, so its VCE no longer grows with AVDD, and the shared drop below the loads falls from 0.49 V to about 0.23 V, which takes the same amount off the driver.
- A 60k rppd from each cascode emitter to VSS keeps 20 to 30 uA in each cascode. Without it an idle cascode's emitter floats up by 0.3 V, and the clock lines cross about 5 ps later. An npn sink in its place would see 1.54 V at 2.7 V and 85 C.
- The receiver's loads are 0.82k (0.25 V at 300 uA, from 0.35 V), which still switches the 400 uA driver fully at 85 C and takes part of the delay back.
- An sg13_hv_nmos, 0.3u by 10u with its gate on VBH, bleeds about 0.5 uA from the mirror's diode, so gc stays near the PMOS threshold while xqg1 is off. It adds about 6 mV to the mirror's output.

The cell draws about 50 uA more from AVDD. The fault patch tests/faults/clock_receiver_drop.patch now types xrr0 ten times as long, which saturates the receiver and takes the off driver to about 1.9 V.

## Figures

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

## The whole converter with the change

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

## Not landed

The cascoded receiver was committed and run through one whole `.ci/run` on a clean clone (commit 7a28289). Every VCE row passed there with the margin above, clock_stopped ran to its end at every corner, and the converter, bias and model figures stayed where they were (ENOB 5.669, 5.792 and 5.879, model SNDR at 97 MHz 33.435, 32.029 and 34.811 dB). The new devices draw mismatch values, so the fixed-seed set was drawn anew from the clock buffer on, which takes in the fine and overrange comparators. On the new draws sample 9 of frontend_dc put the first transition below -390 mV and left OVR low at +410 mV (ovr_errors = 1), which fails the overrange_mismatch row that the landed draws meet, and the peak INL over the set moved from sample 19 to sample 13 at 0.6249 LSB. This is review finding R33, the overrange thresholds that follow the ladder's span, and it is not a fault of the receiver. The cell was put back to the landed receiver, and the change waits for the overrange span to be set more accurately, so that every seed set holds the row.

A receiver that keeps its devices, with a 0.25 V swing under a 1.67k shared drop, keeps every mismatch draw and gave the driver its margin at the corners, and it is landed, with frontend_dc's deck starting the clock buffer at its held levels, after its operating point had failed in one run with each set of starting levels tried before (doc/notes/clock-receiver-swing.md).
