"""Tests of the encoder testbench's checker on hand-made logs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import encoder_tb  # noqa: E402

LEVELS = (np.arange(1, 64) - 32) * 0.0125
CLO, CHI = -0.4, 0.4


def code_centre(code):
    return (code - 31.5) * 0.0125


def write_log(path, samples, words, resets=((21.0, 1),), wrap=3):
    """A log in the testbench's format; words are (index, D, OVR) read 2.5 ns after DCLK edges at 3.1 + 5 k ns."""
    lines = [f"R {time:.4f} {value}" for time, value in resets]
    lines += [f"S {n} {value:.9e} {kind} {flips:04x} 8" for n, value, kind, flips in samples]
    lines += [f"W {k} {3.1 + 5 * k + 2.5:.4f} {d} {ovr} 0 1" for k, d, ovr in words]
    lines.append(f"B {wrap}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_code_centre_accepts_one_code_and_a_level_two():
    assert encoder_tb.accepted_codes(code_centre(20), 0, LEVELS) == {20}
    # the guard is 0.05 LSB, 0.625 mV, either side of a level
    assert encoder_tb.accepted_codes(code_centre(20) + 0.0060, 0, LEVELS) == {20, 21}
    assert encoder_tb.accepted_codes(code_centre(20) - 0.0060, 0, LEVELS) == {19, 20}
    assert encoder_tb.accepted_codes(code_centre(20) + 0.0055, 0, LEVELS) == {20}


def test_a_near_bubble_accepts_one_code_toward_it_only():
    assert encoder_tb.accepted_codes(code_centre(20), 2, LEVELS) == {19, 20}
    assert encoder_tb.accepted_codes(code_centre(20), 3, LEVELS) == {20, 21}
    assert encoder_tb.accepted_codes(code_centre(0), 2, LEVELS) == {0}
    assert encoder_tb.accepted_codes(code_centre(63), 3, LEVELS) == {63}


def test_overrange_follows_the_thresholds_on_both_sides():
    assert encoder_tb.accepted_overrange(0.41, CLO, CHI) == {1}
    assert encoder_tb.accepted_overrange(-0.41, CLO, CHI) == {1}
    assert encoder_tb.accepted_overrange(0.39, CLO, CHI) == {0}
    assert encoder_tb.accepted_overrange(0.4, CLO, CHI) == {0, 1}


def test_words_two_edges_after_release_are_checked(tmp_path):
    # release at 21 ns: DCLK edges at 23.1 (k = 4) and 28.1 ns (k = 5), so words from k = 7 on are checked
    words = [(k, 0, 0) for k in range(7)] + [(k, 20, 0) for k in range(7, 12)]
    samples = [(n, code_centre(20), 0, 0) for n in range(12)]
    log = write_log(tmp_path / "record.log", samples, words)
    failures, count = encoder_tb.check_record("record", log, LEVELS, CLO, CHI, False)
    assert failures == [] and count == 5


def test_a_wrong_word_a_late_word_and_a_word_in_reset_fail(tmp_path):
    samples = [(n, code_centre(20 + n), 0, 0) for n in range(12)]
    words = [(k, 0, 0) for k in range(7)] + [(k, 20 + k - 2, 0) for k in range(7, 12)]
    good = write_log(tmp_path / "good.log", samples, words)
    assert encoder_tb.check_record("good", good, LEVELS, CLO, CHI, False)[0] == []

    wrong = list(words)
    wrong[9] = (9, 28, 0)
    assert len(encoder_tb.check_record("wrong", write_log(tmp_path / "wrong.log", samples, wrong),
                                       LEVELS, CLO, CHI, False)[0]) == 1

    late = [(k, 0, 0) for k in range(7)] + [(k, 20 + k - 3, 0) for k in range(7, 12)]
    assert len(encoder_tb.check_record("late", write_log(tmp_path / "late.log", samples, late),
                                       LEVELS, CLO, CHI, False)[0]) == 5

    in_reset = list(words)
    in_reset[5] = (5, 0, 1)
    assert len(encoder_tb.check_record("reset", write_log(tmp_path / "reset.log", samples, in_reset),
                                       LEVELS, CLO, CHI, False)[0]) == 1


def test_an_unknown_word_fails(tmp_path):
    samples = [(n, code_centre(20), 0, 0) for n in range(12)]
    log = write_log(tmp_path / "record.log", samples, [(k, 0, 0) for k in range(7)] + [(k, 20, 0) for k in range(7, 12)])
    text = log.read_text().replace("W 8 45.6000 20 0 0 1", "W 8 45.6000 x 0 1 1")
    log.write_text(text)
    failures, _ = encoder_tb.check_record("record", log, LEVELS, CLO, CHI, False)
    assert len(failures) == 1 and "not a known value" in failures[0]


def test_a_bubble_record_without_a_wrap_bubble_fails(tmp_path):
    samples = [(n, code_centre(20), 1, 0x10) for n in range(12)]
    log = write_log(tmp_path / "record.log", samples, [(k, 0, 0) for k in range(7)] + [(k, 20, 0) for k in range(7, 12)],
                    wrap=0)
    failures, _ = encoder_tb.check_record("record", log, LEVELS, CLO, CHI, True)
    assert len(failures) == 1 and "wrap" in failures[0]


def test_garbled_and_truncated_logs_stop_the_bench(tmp_path):
    samples = [(n, code_centre(20), 0, 0) for n in range(12)]
    log = write_log(tmp_path / "record.log", samples, [(k, 0, 0) for k in range(12)])
    text = log.read_text()
    log.write_text(text.replace("S 3 ", "S three "))
    with pytest.raises(SystemExit, match="unreadable"):
        encoder_tb.read_log(log)
    log.write_text(text.replace("B 3\n", ""))
    with pytest.raises(SystemExit, match="incomplete"):
        encoder_tb.read_log(log)


def sweep_patterns():
    return [0] + [1 << j for j in range(16)] + [(1 << j) | (1 << (j + 1) % 16) for j in range(16)]


def write_sweep_log(path, errors=None, skip=None):
    """A sweep log in the testbench's order, cases from sample 8 on; errors maps a case number to D - code."""
    errors = errors or {}
    cases = [(m % 64, flips) for m, flips in enumerate(flips for flips in sweep_patterns() for _ in range(64))]
    lines = ["R 21.0000 1"]
    words = {k: (0, 0) for k in range(10)}
    for m, (code, flips) in enumerate(cases):
        if m == skip:
            continue
        lines.append(f"C {8 + m} {code} {flips:04x}")
        words[8 + m + 2] = (min(max(code + errors.get(m, 0), 0), 63), 0)
    lines += [f"W {k} {3.1 + 5 * k + 2.5:.4f} {d} {ovr} 0 1" for k, (d, ovr) in sorted(words.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_sweep_covers_every_code_and_pattern_once():
    cases = encoder_tb.sweep_cases()
    assert len(cases) == 64 * 33 == len(set(cases))
    assert (8, 0x8001) in cases and (55, 0xc000) in cases and (0, 0x0003) in cases


def test_a_sweep_reports_its_largest_errors(tmp_path):
    # case 64 + 5 is code 5 with comparator 0 flipped, 17 x 64 + 9 is code 9 with comparators 0 and 1
    log = write_sweep_log(tmp_path / "sweep.log", {64 + 5: 1, 17 * 64 + 9: -3, 32 * 64 + 8: 16})
    failures, count, single, pair = encoder_tb.check_sweep("sweep", log)
    assert failures == [] and count == 64 and single == 1 and pair == 16


def test_a_sweep_word_wrong_with_ideal_comparators_fails(tmp_path):
    failures, count, single, pair = encoder_tb.check_sweep("sweep", write_sweep_log(tmp_path / "sweep.log", {40: 1}))
    assert len(failures) == 1 and "ideal" in failures[0] and count == 64 and (single, pair) == (0, 0)


def test_a_sweep_that_misses_a_case_or_reads_an_unknown_word_fails(tmp_path):
    failures, *_ = encoder_tb.check_sweep("sweep", write_sweep_log(tmp_path / "short.log", skip=100))
    assert len(failures) == 1 and "cases driven" in failures[0]

    log = write_sweep_log(tmp_path / "unknown.log")
    log.write_text(log.read_text().replace("W 20 105.6000 10 0 0 1", "W 20 105.6000 x 0 1 1"))
    failures, *_ = encoder_tb.check_sweep("sweep", log)
    assert len(failures) == 1 and "not a known value" in failures[0]


def test_a_garbled_or_empty_sweep_log_stops_the_bench(tmp_path):
    log = write_sweep_log(tmp_path / "sweep.log")
    text = log.read_text()
    log.write_text(text.replace("C 9 1 0000", "C 9 one 0000"))
    with pytest.raises(SystemExit, match="unreadable"):
        encoder_tb.read_sweep(log)
    log.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("C ")))
    with pytest.raises(SystemExit, match="incomplete"):
        encoder_tb.read_sweep(log)
