# Gain-stage input headroom: three attempts

The least VCE of a gain-stage input transistor is VCAS - Vbe(cascode) - VIN + Vbe(input) at the top of the swept range (VIN = 1.67 V, 10 % over full scale). Before H3b, VCAS was a 0.9 x AVDD divider in the bias cell (2.056 V at slow, 2.3 V and 85 C), which left 0.313 V there against the 0.4 V design target. The top of the input range follows REFT and not AVDD, so VCAS must rise at 2.3 V without rising as much at 2.7 V, where the stage output swings 0.4 V below it and the cascodes run out of VCE.

Three attempts were simulated, the third at two settings. Each meets the input target on the block bench at every corner and at both temperature ends, and each costs VCE on the cascodes or the folder pairs. H3b has since landed (see Landed below).

Raising VCAS alone cannot buy the input anything that the cascode does not lose, because the sum of the two is AVDD - Vcm - Vswing - VIN + Vbe(input), with Vcm the 0.25 V common-mode drop and Vswing the 0.4 V load swing. The folder pair adds Vcm + Vbe(folder) - (folder load drop) on top of that. At 2.3 V and 85 C the three sum to about 0.99 V, so with 0.4 V on the input the cascode and the folder pair share 0.59 V, or about 0.29 V each. At 2.7 V the same common-mode drop sets the folder tail's highest VCE, which is 1.43 V in ladder_dynamic at fast.

## Attempts

| attempt | change | cells |
| --- | --- | --- |
| H1 | VCAS divider at 0.944 x AVDD: xrcas 1.19k (l=8.90u), xrcasb 20.1k to VSS (l=154.26u), 1.125k source resistance as before | bias |
| H2 | VCAS divider from AVDD to REFT, VCAS = REFT + 0.804 x (AVDD - REFT): xrcas 1.40k (l=10.49u), xrcasb 5.74k to REFT (l=43.88u) | bias, with a new REFT port |
| H3 | H2 and a common-mode drop of 0.17 V: the 16 xrcm resistors at l=11.1u in place of 16.45u | bias, input core |
| H3b | H2 and a common-mode drop of 0.20 V: xrcm at l=13.1u | bias, input core |

The resistor lengths take 260 ohm/sq and 70 ohm um of head resistance for rppd at w=2u.

## Results

Every figure is from stage_headroom, run with ngspice on scratch copies of the run folders that `signoff sim signoff/slif.toml stage_headroom --corner slow` and `--corner fast,tt` wrote. They hold the drawn core's extraction with its parallel units merged, and the bias, folder and ring schematics. The cells were edited in the copied cells.spice. The unchanged copies reproduce the signoff figures to every printed digit at all seven conditions. The slow corner runs at -20 C and the fast corner at 85 C, so the table lists seven conditions.

Least input VCE in V (target 0.4):

| condition | landed | H1 | H2 | H3 | H3b |
| --- | --- | --- | --- | --- | --- |
| tt, 2.5 V, 27 C | 0.514 | 0.624 | 0.594 | 0.594 | 0.594 |
| tt, 2.5 V, -20 C | 0.525 | 0.635 | 0.605 | 0.605 | 0.605 |
| tt, 2.5 V, 85 C | 0.499 | 0.609 | 0.579 | 0.580 | 0.580 |
| slow, 2.3 V, -20 C | 0.343 | 0.444 | 0.442 | 0.442 | 0.442 |
| slow, 2.3 V, 85 C | 0.313 | 0.414 | 0.412 | 0.412 | 0.412 |
| fast, 2.7 V, 85 C | 0.683 | 0.801 | 0.744 | 0.744 | 0.744 |
| fast, 2.7 V, -20 C | 0.706 | 0.825 | 0.768 | 0.768 | 0.768 |

Least cascode VCE in V:

| condition | landed | H1 | H2 | H3 | H3b |
| --- | --- | --- | --- | --- | --- |
| tt, 2.5 V, 27 C | 0.366 | 0.256 | 0.286 | 0.364 | 0.335 |
| tt, 2.5 V, -20 C | 0.421 | 0.311 | 0.340 | 0.419 | 0.389 |
| tt, 2.5 V, 85 C | 0.308 | 0.198 | 0.228 | 0.306 | 0.277 |
| slow, 2.3 V, -20 C | 0.416 | 0.315 | 0.317 | 0.394 | 0.365 |
| slow, 2.3 V, 85 C | 0.306 | 0.206 | 0.208 | 0.284 | 0.256 |
| fast, 2.7 V, 85 C | 0.315 | 0.196 | 0.254 | 0.332 | 0.303 |
| fast, 2.7 V, -20 C | 0.432 | 0.313 | 0.371 | 0.449 | 0.420 |

Least folder pair VCE in V, the dummy pair included (its base is VCAS):

| condition | landed | H1 | H2 | H3 | H3b |
| --- | --- | --- | --- | --- | --- |
| tt, 2.5 V, 27 C | 0.427 | 0.369 | 0.399 | 0.349 | 0.378 |
| tt, 2.5 V, 85 C | 0.364 | 0.316 | 0.346 | 0.286 | 0.315 |
| slow, 2.3 V, -20 C | 0.479 | 0.407 | 0.409 | 0.401 | 0.409 |
| slow, 2.3 V, 85 C | 0.370 | 0.320 | 0.322 | 0.293 | 0.322 |
| fast, 2.7 V, 85 C | 0.359 | 0.317 | 0.359 | 0.281 | 0.310 |

Highest VCE in V (limit 1.5). The stage_headroom rows are DC; ladder_dynamic adds the full-scale 97 MHz transient of the input core with its folders, the coarse channel and the bias cell.

| bench and condition | landed | H1 | H2 | H3 | H3b |
| --- | --- | --- | --- | --- | --- |
| stage_headroom, fast, 2.7 V, 85 C | 1.376 | 1.467 (xfc.qtd) | 1.410 (xfa.qtd) | 1.454 (xfa.qt3) | 1.425 |
| stage_headroom, tt, 2.5 V, 85 C | 1.175 | 1.271 | 1.242 | 1.253 | 1.242 |
| ladder_dynamic, fast | 1.432 (xfa.qt0) | 1.477 (xfd.qtd) | 1.432 (xfa.qt0) | 1.491 (xfa.qt0) | 1.469 (xfa.qt0) |
| ladder_dynamic, slow | 0.938 | | 0.997 | 0.997 | |

The stage tails (0.382 V at least, fast and -20 C) and the folder tails' least VCE do not move or rise. VCAS at VD = 0 is 2.063, 2.244 and 2.425 V at slow, tt and fast as landed, and 2.163, 2.324 and 2.486 V with H2.

H1 meets the input target at every condition, but its VCAS follows nine tenths of AVDD, so the cascodes fall to 0.20 V at 85 C at every corner and the folder dummy's tail reaches 1.477 V in the transient at fast. H2 gives the same input figure at 2.3 V and about 60 mV less VCAS at 2.7 V, so ladder_dynamic at fast keeps its landed highest VCE (1.432 V), but the cascodes still stand at 0.21 V at slow and 85 C. That is the sum above: VCAS only moves headroom between the input and the cascode. H3 takes 80 mV off the common-mode drop, which gives that back to the cascodes (0.284 V at least) and takes it from the folder pairs (0.281 V at least), so both stand about 25 mV below the landed design's least cascode VCE (0.306 V). The same 80 mV raises the folder emitters and with them the folder tail, to 1.491 V in the transient at fast. H3b, with a 50 mV step, leaves 0.256 V on the cascodes, 0.310 V on the folder pairs and 1.469 V on the folder tail.

The folding signal does not notice any of these changes near a crossing: folder_knee on the same copies gives the landed folder gain, linearity error and knee to within 0.1 % at tt, slow and fast (H1, H2, H3) and at slow, 2.3 V and 85 C (H1, H2). H3's operating point did not converge at slow, 2.3 V and 85 C in folder_knee (singular matrix, gmin and source stepping failed), though the same netlist converged in stage_headroom. The swing of G0 at VD = +0.44 V is 0.381 V at slow and 85 C in every attempt, as landed, so the cascodes at 0.21 to 0.28 V still deliver the full DC swing.

## Landed

H3b is in the design, and the columns headed landed above are the design before it. It came together with L2 of the note on the dynamic ladder tap error (Dynamic ladder tap error: three attempts). The bias cell takes REFT as its second port, and VCAS comes from xrcas (1.40k, l=10.49u) on AVDD over xrcasb (5.74k, l=43.88u) to REFT. The 16 xrcm of the input core are 13.1 um long, and the core was redrawn, checked and extracted again (see Input core layout). Every instance of bias passes REFT, and the benches that had no REFT source now drive it at 1.6375 V through 2 ohm (Benches that left REFT undriven).

The figures below are from `signoff sim signoff/slif.toml stage_headroom --corner tt,slow` and `--corner fast` on the extracted core of the new drawing (`make build`), with the bias, folder and ring schematics. Each corner runs at its own temperature and at -20 and 85 C.

| condition | input VCE | cascode VCE | folder pair VCE | highest VCE |
| --- | --- | --- | --- | --- |
| tt, 2.5 V, 27 C | 0.594 V | 0.334 V | 0.361 V | 1.144 V (xfa.qtd) |
| tt, 2.5 V, -20 C | 0.605 V | 0.381 V | 0.415 V | 1.101 V (xfa.qtd) |
| tt, 2.5 V, 85 C | 0.579 V | 0.283 V | 0.289 V | 1.209 V (xfa.qt3) |
| slow, 2.3 V, -20 C | 0.442 V | 0.357 V | 0.410 V | 0.932 V (xfa.qtd) |
| slow, 2.3 V, 85 C | 0.411 V | 0.262 V | 0.296 V | 1.027 V (xfa.qtd) |
| fast, 2.7 V, 85 C | 0.744 V | 0.308 V | 0.285 V | 1.411 V (xfa.qt3) |
| fast, 2.7 V, -20 C | 0.768 V | 0.412 V | 0.413 V | 1.278 V (xfa.qt2) |

The input target is met at every condition, with 11 mV to spare at slow and 85 C (xcore.qb1_0). The least cascode VCE is 0.262 V (xcore.qcp0, slow and 85 C), 6 mV above the copies' figure. The input and cascode figures agree with the copies within 6 mV. The folder pairs stand 20 to 30 mV below the copies' H3b column at 85 C (0.285 V at least, xfb.q1a at tt). The copies were run before the folders were resized for their own mismatch, and the cause of the difference was not looked into. ladder_dynamic on the same drawing gives a highest VCE of 1.192, 0.999 and 1.452 V at tt, slow and fast (xfa.qt0 at fast), so every VCE figure measured stays at least 48 mV under 1.5 V. `signoff sim signoff/slif.toml bias_loop` gives 76.8, 79.5 and 73.8 degrees of phase margin at tt, slow and fast (VBL each time), as in the README.

While REFT is off, VCAS sits at 0.8 x AVDD in place of 0.9 x AVDD. `signoff sim signoff/slif.toml powerup --corner slow` and `--corner tt,fast` on the new drawing give a highest VCE of 1.365, 1.455 and 1.437 V at tt, slow and fast, against the README's 1.37, 1.46 and 1.44 V, so the power-up row holds with 45 mV to spare.

The plates of the new tap capacitors over the stage arrays add 24 fF to VINP. `signoff sim signoff/slif.toml frontend_ac --corner tt` gives 0.337 GHz of fine-path bandwidth (0.34 GHz in the README) and a coarse lead of 30 ps (23 ps in the README).

Not run on the landed design: converter_sine, converter_ramp, frontend_dc, gain_offset, clock_stopped, folder_knee, input_core_dc on the schematic, the mismatch benches and the model. No bench measures the least input VCE of the coarse and overrange quads.

## Whole converter

The converter_sine bench (whole converter, extracted core, encoder in Icarus) was run with H3b and the L2 tap decoupling of the note on the dynamic ladder error together, on copies of the run folder that `signoff sim signoff/slif.toml converter_sine --corner tt` wrote, and on a fast deck made from it with the fast corner's model sections, 2.7 V and 85 C. The landed figures are from the same decks with the cells unchanged, on the present checkout.

| corner | ENOB, landed | ENOB, H3b and L2 | power, landed | power, H3b and L2 | highest VCE, landed | highest VCE, H3b and L2 |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 5.838 | 5.833 | 48.62 mW | 48.22 mW | 1.402 V | 1.402 V |
| fast | 5.972 | 5.982 | 58.77 mW | 58.30 mW | 1.438 V | 1.466 V |

Of the 128 codes, 4 at tt and 3 at fast differ from the landed run, each by one code. The power falls because the VCAS divider draws less from AVDD and returns its current into REFT. The slow corner and converter_ramp were not run.

## Costs

- Every attempt but H1 needs REFT in the bias cell, so every deck and the top level that instantiate bias gain a port, and VCAS returns about 83 to 166 uA (slow to fast, 120 uA at tt) into REFT, which the receiver's buffer then sources less. AVDD current falls by 0.08 mA because the divider draws 126 uA in place of 200 uA. The REFT leg could instead sit in the input core, which already has VCAS and REFT, at the cost of a drawn resistor.
- H3 and H3b change the drawn input core: 16 common-mode resistors 5.35 um or 3.35 um shorter (4 um wide), which frees area and needs a new layout, DRC, LVS and extraction. The extracted netlist used here keeps the old resistors' wiring.
- The common-mode drop in H3 and H3b takes the folder tail closer to 1.5 V at fast: with H3b the whole converter's highest VCE at fast rises from 1.438 to 1.466 V.

## Not run

With REFT absent at power-up, H2 and H3 pull VCAS down to about 0.8 x AVDD in place of 0.9 x AVDD. The powerup bench (whole converter, extracted core) was run on a copy of signoff's slow run folder with H3b, and its highest VCE is 1.4444 V, against 1.4442 V as landed. At fast the landed deck itself stops with 'timestep too small' at 2.17 us (xslif.xcore.xqcp9), so H3b was not run there.

The rest of the whole converter (converter_sine at slow, converter_ramp, frontend_dc, clock_stopped, bias_loop), frontend_ac, the mismatch benches and the model were not run with any attempt, and no layout was redrawn. No bench measures the coarse and overrange quads' least input VCE, so that was not checked. VCAS is in no reference loop, so the bias_loop margin should not change, but it was not simulated.

## Conclusion

The input target can be met on its block bench. H3b is the most balanced of the four settings: every least VCE at 2.3 V and 85 C is 0.256 V or more, and the highest VCE at fast is 1.469 V. The cost is a REFT port on the bias cell, 16 redrawn resistors, and 10 to 50 mV less VCE on the cascodes and folder pairs at 85 C than landed. With the present stack (0.25 V common-mode drop, 0.4 V load swing, folder loads), no VCAS alone gives 0.4 V on the inputs and keeps the cascodes at the landed 0.3 V, because their sum at 2.3 V and 85 C is 0.62 V.
