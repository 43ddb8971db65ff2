#!/usr/bin/env python3
"""Read the codes of a converter bench and print its figures."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from gen_converter_benches import (AMPLITUDE, OVERLOAD, RECOVERY_EDGES, RECOVERY_FIRST_EDGE, SINE8_WHOLE,  # noqa: E402
                                   SQUARE_STOP, STEP_STOP, T_STOP, overload_input, square_input, step_input)
from slif import (enob, harmonic_dbc, missing_codes, overrange_errors, read_table, sample_codes,  # noqa: E402
                  sine_sndr)

PERIOD = 5e-9
# D and OVR change on the second rising edge of DCLK after the sampling edge.
LATENCY = 2


def codes(first, count, bits=6, folder=None, ovr=False):
    """Sample D in the middle of every output period, from sample index first on, and OVR too
    where asked."""
    names = [f"v(d{bit})" for bit in range(bits)]
    record = Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / "codes.dat"
    table = read_table(record, ["time", *names, *(["v(ovr)"] if ovr else [])])
    print(f"read {record}: {len(table['time'])} time points")
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    # Outputs change just after each DCLK rising edge (2.5 ns + k x 5 ns), so they are read 2.5 ns later.
    read = [sample_codes(table["time"], waves, (first + 1) * PERIOD, PERIOD, count, dvdd / 2)
            for waves in ([table[name] for name in names], *([[table["v(ovr)"]]] if ovr else []))]
    return tuple(read) if ovr else read[0]


def save(samples, folder=None):
    path = Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / "sampled_codes.txt"
    path.write_text("\n".join(str(code) for code in samples) + "\n")
    print(f"wrote {len(samples)} codes to {path}")


def coherent(count, signal_bin, bits=6, first=8, harmonic=False):
    """A coherent sine of count samples, from sample index first on; print its SNDR and ENOB.
    A record that is no quantised sine of the input (one code throughout, no noise, codes far
    from the input's) stops here with an error, so that it gives no figure."""
    samples = codes(first, count, bits=bits)
    save(samples)
    try:
        result = sine_sndr(samples, signal_bin, AMPLITUDE, bits)
    except ValueError as error:
        raise SystemExit(f"the record is no quantised sine: {error}")
    print(f"sndr_db = {result:.3f}")
    print(f"enob = {enob(result):.3f}")
    if harmonic:
        print(f"hd3_dbc = {harmonic_dbc(samples, signal_bin, 3):.2f}")


def sine():
    coherent(128, 17)


def ramp():
    samples = codes(8, 135)
    save(samples)
    print(f"missing_codes = {missing_codes(samples)}")
    print(f"lowest_code = {samples.min()}")
    print(f"highest_code = {samples.max()}")


def overload(first=6, window=1.5e-9, stop=T_STOP, source=overload_input):
    """D and OVR of an overload input where it lies clearly beyond or within full scale.
    Sample index i is taken at the clock edge LATENCY periods earlier, and its input is taken
    over the window before that edge, which covers the front end's delay."""
    count = int((stop - (first + 1) * PERIOD) // PERIOD)
    samples, ovr = codes(first, count, ovr=True)
    save(samples)
    edges = PERIOD / 2 + (np.arange(first, first + count) - LATENCY) * PERIOD
    inputs = source(edges[:, None] - np.linspace(0, window, 31)[None, :])
    errors, checked = overrange_errors(samples, ovr, inputs.min(axis=1), inputs.max(axis=1))
    print(f"overrange_checked = {checked}")
    print(f"overrange_errors = {errors}")


# The word sampled on the second clock edge after the reset's release is the first valid one,
# and the word before it reads 0 with OVR low; the square wave and the step already lie beyond
# full scale there, so their words are read from that first valid one on.
FIRST_VALID = 7


def hard_overload(stop, source, step_level):
    """A hard-overload deck's words, judged as the overload sine's, with the first edge's level
    and the run's end that the row sets (SIGNOFF_STEP_LEVEL, SIGNOFF_STOP_TIME in seconds)."""
    level = float(os.environ.get("SIGNOFF_STEP_LEVEL", step_level))
    stop = float(os.environ.get("SIGNOFF_STOP_TIME", stop))
    if stop < (FIRST_VALID + 2) * PERIOD:
        print(f"the run ends at {stop * 1e9:.2f} ns, before the first valid word: D and OVR are not judged")
        print("overrange_checked = 0")
        return
    overload(first=FIRST_VALID, stop=stop, source=lambda time: source(time, step_level=level))


def square():
    """converter_square's words."""
    hard_overload(SQUARE_STOP, square_input, OVERLOAD)


def step():
    """converter_step's words."""
    hard_overload(STEP_STOP, step_input, -OVERLOAD)


def settling_edges(words):
    """The number of sampling edges after a step, counted from the first edge after it, until D
    equals the last word and keeps it: 1 when the first edge after the step already reads it."""
    words = list(words)
    settled = len(words)
    while settled > 1 and words[settled - 2] == words[-1]:
        settled -= 1
    return settled


def recovery():
    """converter_recovery's words: the DC overload's words from the first valid one, and the
    sampling edges that D takes after the step to reach the word of the same input ten cycles
    later."""
    # the word sampled on the edge at time t has index (t + 7.5 ns) / 5 ns
    first_after = round((RECOVERY_FIRST_EDGE + 1.5 * PERIOD) / PERIOD)
    samples, ovr = codes(FIRST_VALID, first_after + RECOVERY_EDGES - FIRST_VALID, ovr=True)
    save(samples)
    held, after = samples[:first_after - FIRST_VALID], samples[first_after - FIRST_VALID:]
    print("words before the step: " + " ".join(f"{code}/{flag}" for code, flag in zip(held, ovr)))
    print("words after the step: " + " ".join(str(code) for code in after))
    print(f"overload_words_wrong = {sum(1 for code, flag in zip(held, ovr) if code != 0 or flag != 1)}")
    print(f"recovery_code = {after[-1]}")
    print(f"recovery_edges = {settling_edges(after)}")


def short8():
    """SLIF8's 32-sample sine of 5 cycles."""
    coherent(32, 5, bits=8, harmonic=True)


def fast8():
    """SLIF8's 32-sample sine of 15 cycles (93.75 MHz)."""
    coherent(32, 15, bits=8, harmonic=True)


def sine8():
    """SLIF8's 128-sample sine of 17 cycles, read after the segments' warm-up."""
    coherent(128, 17, bits=8, first=SINE8_WHOLE.first_read)


if __name__ == "__main__":
    {"sine": sine, "ramp": ramp, "overload": overload, "square": square, "step": step, "recovery": recovery, "short8": short8, "fast8": fast8, "sine8": sine8}[sys.argv[1]]()
