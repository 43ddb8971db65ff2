# SLIF8 mismatch benches

SLIF8's mismatch rows run in `make slif8_long` (signoff/long/slif8_long.toml), not in CI. Both benches simulate the unit-by-unit cells that `make netlists` writes (input_core8_units, folder3_units, combiner3_units, coarse8_units with SLIF's coarse quads, and comparator_units), because copies made with m share one mismatch draw. The bias cells, the ring and the clock buffers keep their own netlists.

| bench | what it measures | rows | CPU minutes a sample at tt |
| --- | --- | --- | --- |
| gain8_offset | input-referred offset of G17 (zero at -12.5 mV), untrimmed, with the twelve folders as load, as SLIF's gain_offset does at G7 | gain8_offset_sigma (slif8.toml), 30 samples | 0.9 |
| frontend8_dc_units | frontend8_dc's sweep on the unit-by-unit converter, levels at the comparators' masters with the clock held | dnl8_mismatch, inl8_mismatch and overrange8_mismatch, 20 samples | 18 |

You can run one of them on its own while designing, for example:

    signoff sim signoff/long/slif8_long.toml gain8_offset --corner tt --samples 30 -j 2 --out build/gain8_offset

signoff takes at least two samples, so a single sample of frontend8_dc_units is the first sample of a run of two.

## First figures

All figures are on the schematics at tt.

| figure | value | limit |
| --- | --- | --- |
| gain-stage offset sigma, 30 samples | 0.560 mV (samples from -1.02 to +1.20 mV) | 0.9 mV |
| peak DNL, sample 1 | 0.613 LSB | 0.5 LSB |
| peak INL, sample 1 | 0.875 LSB | 1.0 LSB |
| wrong code or OVR beyond full scale, sample 1 | 0 | 0 |

The DNL of sample 1 fails, and the comparators set it. At the ring taps the same sample has 0.201 LSB of DNL. The codes 60, 124, 188 and 252 are each 0.58 to 0.61 LSB narrower than one LSB, and each lies between comparators 27 and 28, whose masters move their levels by 0.52 and 0.94 mV at the input. Over the 32 fine comparators the offsets are 2.35 mV sigma at the ring (4.8 mV the largest), and the gain from the input to the ring is 5.0 on average at the crossings and 4.6 at the least, where the plan asks for at least 8. This gives 0.47 mV (0.15 LSB) sigma at the input against the plan's 0.24 mV. The shortfall is the one in the note "SLIF8 gain stage short of twice SLIF's gain". The DNL row can only be met with more gain ahead of the ring or comparators with less offset, and the row keeps its limit.

## Run time

Of the 18 CPU minutes of a frontend8_dc_units sample, the operating point takes 12 and the sweep 6. The core alone has 9,216 input units with self-heating on, and the DC problem has 113,565 equations, so a Newton iteration costs about 0.2 s, of which 92 % is device evaluation. The first Newton solve meets the NaN of a self-heated npn at zero current and fails after about a minute. Dynamic gmin stepping then stalls near 1.1e-5 S and gives up after about 8 minutes, and true gmin stepping converges in about 1.5 minutes (3,459 iterations in all). ngspice has no option that goes straight to true gmin stepping. These tries on sample 1's operating point did not help, so the deck keeps frontend8_dc's settings.

| try | result |
| --- | --- |
| gminsteps=0 (source stepping, then the transient operating point) | source stepping fails, and the transient operating point stops with 'timestep too small' |
| gminsteps=20 (fixed gmin steps) | gmin and source stepping fail, and the transient operating point stops |
| optran alone, 10 ns steps over 2 us | still running after 13 CPU minutes, stopped |
| .nodeset on every slave latch (one side, and both sides) | dynamic gmin stepping still running after 13 CPU minutes, stopped |

The 20 samples take about 6 CPU hours, so the bench sets minutes = 60. A sample needs about 43 minutes of wall time at 42 % of a core, which runs got on a loaded machine here.

## First record of make slif8_mismatch

The first run of make slif8_mismatch (commit f84a97b, 141.1 minutes of wall time and 383.6 CPU minutes, its last 40 minutes at nice 19 beside a CI run) gave these figures on the schematics at tt. gain8_offset's 30 samples gave the same sigma as the first run of the bench.

| figure | value | limit |
| --- | --- | --- |
| gain-stage offset sigma, 30 samples | 0.560 mV | 0.9 mV, met |
| peak DNL, 20 samples | 0.414 to 1.059 LSB, over 0.5 LSB in 16 | 0.5 LSB in every sample, missed |
| peak INL, 20 samples | 0.662 to 1.379 LSB, over 1.0 LSB in 5 | 1.0 LSB in every sample, missed |
| wrong code or OVR beyond full scale, 20 samples | 0 in every sample | 0, met |

Every operating point converged.

## First attempt on the sized front end

frontend8_dc_units on the same fixed-seed set on commit 92eb325's circuit (comparator8, 133 ohm ring, combiners of 300 ohm, 225 uA and eight units, the folders' averaging, the 3 mA ladder) gave 0.303 to 0.502 LSB of DNL with one sample over 0.5 (sample 3, 0.5017), and 0.464 to 1.177 LSB of INL with three over 1.0 (samples 10, 12 and 14). D and OVR were right beyond full scale in every sample, and every operating point converged. It took 55.9 minutes and 350.6 CPU minutes, eight samples at a time.

Cause: the comparators still carry 0.32 mV at the input against the 0.24 mV that the DNL row needs, because the 133 ohm ring costs 29 % of the gain into them; and the stage, folder and combiner errors reach the transitions about 17 % larger than the matching budget's sigmas give, which its 30-sample estimates allow. Fix: not yet found. The budget (doc/slif8-budget.md) sets the next attempt: more gain into the comparators from a 160 ohm ring and stronger combiners, and smaller front-end errors.

## Second attempt: the 160 ohm ring and the combiners of 250 ohm with 250 uA tails

`make slif8_mismatch MISMATCH_JOBS=7` on the second sizing (doc/slif8-budget.md, Attempts on the 20-sample set) gave 0.272 to 0.429 LSB of DNL, none over 0.5, so dnl8_mismatch is met, and 0.412 to 1.119 LSB of INL with three samples over 1.0: 10, 12 and 14, the same three as in the first attempt, at 1.119, 1.067 and 1.023 LSB against 1.177, 1.085 and 1.050. D and OVR were right beyond full scale in every sample, every operating point converged, and gain8_offset read 0.646 mV again. It took 73.5 minutes and 425.0 CPU minutes (`/usr/bin/time` of the make target), with other runs beside it for most of its time.

Cause: the gain into the comparators rose 1.23 times and took their share of the DNL and INL down with it, but the INL is set by the stage, folder and combiner errors, which the second sizing left as they were: fold8_offset gives the folders 0.536 mV and the combiners 0.370 mV with the first sizing's combiner put back into the same samples, against 0.536 and 0.368 mV with the new one. Fix: not yet found; the budget reads about 30 % less front-end error off the Monte Carlo, at about twice the area of the stages or of the folders and combiners.
