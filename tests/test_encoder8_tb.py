"""Tests of the SLIF8 encoder testbench's checker on hand-made logs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import encoder8_tb  # noqa: E402

SWEEP = dict(mode="sweep")
ABOVE = dict(mode="codes", first=256, last=383)


def ideal_word(code):
    """D and OVR of a code, clamped outside full scale."""
    return min(max(code, 0), 255), int(code < 0 or code > 255)


def write_log(path, cases, words=None, skip=None):
    """A log in the testbench's order, cases from sample 8 on; words maps a case number to (D, OVR)."""
    words = words or {}
    lines = ["R 21.0000 1"]
    read = {k: (0, 0) for k in range(10)}
    for m, (code, flips) in enumerate(cases):
        if m == skip:
            continue
        lines.append(f"C {8 + m} {code} {flips:08x}")
        read[8 + m + 2] = words.get(m, ideal_word(code))
    lines += [f"W {k} {5 * k + 5:.4f} {d} {ovr} 0 1" for k, (d, ovr) in sorted(read.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_order():
    """The sweep's cases in the order that the testbench drives them."""
    patterns = [0] + [1 << j for j in range(32)] + [(1 << j) | (1 << (j + 1) % 32) for j in range(32)]
    return [(m % 256, flips) for m, flips in enumerate(flips for flips in patterns for _ in range(256))]


def case_number(code, flips):
    return sweep_order().index((code, flips))


def test_the_sweep_covers_every_code_and_pattern_once():
    cases = encoder8_tb.expected_cases(SWEEP)
    assert len(cases) == 256 * 65 == len(set(cases))
    assert sorted(cases) == sorted(sweep_order())
    assert (255, 0x80000001) in cases and (0, 0xc0000000) in cases
    assert encoder8_tb.expected_cases(ABOVE) == [(code, 0) for code in range(256, 384)]


def test_a_word_with_ovr_reads_beyond_the_end_it_names():
    assert encoder8_tb.reading(255, 1) == 256
    assert encoder8_tb.reading(0, 1) == -1
    assert encoder8_tb.reading(255, 0) == 255
    assert encoder8_tb.reading(17, 1) is None


def test_the_edge_gap_counts_right_comparators_to_the_nearer_edge():
    # code 10: comparators 0 to 9 high, so comparator 9 and 10 touch the edge
    assert encoder8_tb.edge_gap(10, 9) == 0 and encoder8_tb.edge_gap(10, 10) == 0
    assert encoder8_tb.edge_gap(10, 7) == 2 and encoder8_tb.edge_gap(10, 12) == 2
    # both edges of the ring lie between comparators 9 and 10, one of them among the complements
    assert encoder8_tb.edge_gap(10, 0) == 9 and encoder8_tb.edge_gap(10, 31) == 10
    assert encoder8_tb.edge_gap(64 + 40, 8) == 0 and encoder8_tb.edge_gap(40, 20) == 12


def test_an_ideal_sweep_passes_with_no_errors(tmp_path):
    log = write_log(tmp_path / "sweep.log", sweep_order())
    assert encoder8_tb.check_record("sweep", log, encoder8_tb.expected_cases(SWEEP)) == ([], 256, 0, 0)


def test_a_sweep_reports_its_largest_errors(tmp_path):
    # comparator 9 at code 10 touches the edge, and 255 read with OVR set is one code high
    words = {case_number(10, 1 << 9): (9, 0), case_number(255, 1 << 30): (255, 1),
             case_number(30, 0x3): (36, 0)}
    log = write_log(tmp_path / "sweep.log", sweep_order(), words)
    failures, count, single, pair = encoder8_tb.check_record("sweep", log, encoder8_tb.expected_cases(SWEEP))
    assert failures == [] and count == 256 and single == 1 and pair == 6


def test_a_lone_comparator_away_from_the_edge_that_moves_d_fails(tmp_path):
    log = write_log(tmp_path / "sweep.log", sweep_order(), {case_number(10, 1 << 7): (9, 0)})
    failures, _, single, _ = encoder8_tb.check_record("sweep", log, encoder8_tb.expected_cases(SWEEP))
    assert len(failures) == 1 and "away from the edge" in failures[0] and single == 1


def test_wrong_ideal_words_and_ovr_off_the_rails_fail(tmp_path):
    cases = encoder8_tb.expected_cases(ABOVE)
    log = write_log(tmp_path / "above.log", cases, {3: (255, 0), 5: (254, 1)})
    failures, count, _, _ = encoder8_tb.check_record("above", log, cases)
    assert len(failures) == 2 and count == 127
    assert "ideal" in failures[0] and "OVR set with D=254" in failures[1]


def test_a_missed_case_or_an_unknown_word_fails(tmp_path):
    cases = encoder8_tb.expected_cases(ABOVE)
    failures, *_ = encoder8_tb.check_record("short", write_log(tmp_path / "short.log", cases, skip=7), cases)
    assert len(failures) == 1 and "cases driven" in failures[0]

    log = write_log(tmp_path / "unknown.log", cases)
    log.write_text(log.read_text().replace("W 20 105.0000 255 1 0 1", "W 20 105.0000 x 1 1 1"))
    failures, *_ = encoder8_tb.check_record("unknown", log, cases)
    assert len(failures) == 1 and "not a known value" in failures[0]


def test_a_word_still_in_reset_is_not_read(tmp_path):
    # release at 40 ns puts the second rising edge at 47.5 ns, so word 10, that of the first case, is held
    cases = encoder8_tb.expected_cases(ABOVE)
    log = write_log(tmp_path / "late.log", cases)
    log.write_text(log.read_text().replace("R 21.0000 1", "R 40.0000 1"))
    failures, *_ = encoder8_tb.check_record("late", log, cases)
    assert len(failures) == 1 and "no word read" in failures[0]


def test_a_garbled_or_empty_log_stops_the_bench(tmp_path):
    cases = encoder8_tb.expected_cases(ABOVE)
    log = write_log(tmp_path / "above.log", cases)
    text = log.read_text()
    log.write_text(text.replace("C 9 257 ", "C 9 two "))
    with pytest.raises(SystemExit, match="unreadable"):
        encoder8_tb.check_record("above", log, cases)
    log.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("C ")))
    with pytest.raises(SystemExit, match="incomplete"):
        encoder8_tb.check_record("above", log, cases)
