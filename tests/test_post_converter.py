"""Tests of the converter benches' post script on records it writes itself."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import post_converter  # noqa: E402
from gen_converter_benches import CROSS_STOP, RECOVERY_STOP  # noqa: E402

PERIOD = post_converter.PERIOD


def write_codes(folder, codes, bits):
    """A codes.dat as the benches' wrdata writes it: code k at 0 or DVDD from half a period
    before k periods to half a period after, where the post script reads it."""
    rows = []
    for index, code in enumerate([*codes, codes[-1]]):
        for time in (index * PERIOD - PERIOD / 2 + 0.1e-9, index * PERIOD + PERIOD / 2):
            rows.append([time, *[1.2 * ((int(code) >> bit) & 1) for bit in range(bits)]])
    names = ["time", *[f"v(d{bit})" for bit in range(bits)]]
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "codes.dat").write_text("\n".join(lines) + "\n")


def sine_codes(count, signal_bin, bits):
    x = 0.39 * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + 0.3)
    return np.clip(np.floor(x / (0.8 / 2 ** bits)) + 2 ** (bits - 1), 0, 2 ** bits - 1).astype(int)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    return tmp_path


def test_sine_record_gives_its_enob(folder, capsys):
    write_codes(folder, [0] * 9 + list(sine_codes(128, 17, 6)), 6)
    post_converter.sine()
    printed = capsys.readouterr().out
    enob = float(printed.split("enob = ")[1].split()[0])
    assert enob == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("code", [0, 40])
def test_sine_record_of_one_code_fails(folder, code):
    write_codes(folder, [code] * 140, 6)
    with pytest.raises(SystemExit, match="no quantised sine: the record spans codes"):
        post_converter.sine()


@pytest.mark.parametrize("bench", ["short8", "fast8"])
def test_slif8_record_of_zeros_fails(folder, bench):
    write_codes(folder, [0] * 44, 8)
    with pytest.raises(SystemExit, match="no quantised sine"):
        getattr(post_converter, bench)()


def test_slif8_short_record_gives_its_enob(folder, capsys):
    write_codes(folder, [0] * 9 + list(sine_codes(32, 5, 8)), 8)
    post_converter.short8()
    printed = capsys.readouterr().out
    assert float(printed.split("enob = ")[1].split()[0]) > 7


def write_words(folder, words):
    """A codes.dat with D and OVR, word k read as write_codes reads code k."""
    rows = []
    for index, (code, ovr) in enumerate([*words, words[-1]]):
        for time in (index * PERIOD - PERIOD / 2 + 0.1e-9, index * PERIOD + PERIOD / 2):
            rows.append([time, *[1.2 * ((int(code) >> bit) & 1) for bit in range(6)], 1.2 * ovr])
    names = ["time", *[f"v(d{bit})" for bit in range(6)], "v(ovr)"]
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "codes.dat").write_text("\n".join(lines) + "\n")


def right_words(source, count):
    """The words a right converter gives: record slot k holds the sample taken LATENCY periods
    before its clock edge, at 0 or 63 with OVR high beyond full scale."""
    words = []
    for slot in range(count):
        edge = PERIOD / 2 + (slot - 1 - post_converter.LATENCY) * PERIOD
        level = float(source(edge))
        words.append((63, 1) if level > 0.4 else (0, 1) if level < -0.4 else (32, 0))
    return words


@pytest.mark.parametrize("bench, source, stop", [
    ("square", post_converter.square_input, post_converter.SQUARE_STOP),
    ("step", post_converter.step_input, post_converter.STEP_STOP)])
def test_hard_overload_words_are_judged(folder, capsys, bench, source, stop):
    count = int(stop / PERIOD) + 2
    words = right_words(source, count)
    write_words(folder, words)
    getattr(post_converter, bench)()
    printed = capsys.readouterr().out
    print(printed)
    assert "overrange_errors = 0" in printed
    assert int(printed.split("overrange_checked = ")[1].split()[0]) >= 6

    # one beyond-range word with OVR low is one error
    slot = next(k for k, (code, ovr) in enumerate(words) if ovr and k > post_converter.FIRST_VALID + 2)
    words[slot] = (words[slot][0], 0)
    write_words(folder, words)
    getattr(post_converter, bench)()
    assert "overrange_errors = 1" in capsys.readouterr().out


@pytest.mark.parametrize("bench", ["square", "step"])
def test_hard_overload_run_that_ends_at_the_first_edge_judges_no_word(folder, capsys, monkeypatch, bench):
    # the crossing rows end the run after the first edge's hold, before the first valid word
    monkeypatch.setenv("SIGNOFF_STOP_TIME", f"{CROSS_STOP:.6g}")
    monkeypatch.setenv("SIGNOFF_STEP_LEVEL", "0.6" if bench == "square" else "-0.6")
    write_words(folder, [(32, 0)] * 6)
    getattr(post_converter, bench)()
    printed = capsys.readouterr().out
    assert "overrange_checked = 0" in printed
    assert "overrange_errors" not in printed


@pytest.mark.parametrize("words, edges", [
    ([47] * 11, 1),
    ([0, 21, 47, 47, 47, 47, 47, 47, 47, 47, 47], 3),
    ([0, 47, 46, 47, 47, 47, 47, 47, 47, 47, 47], 4),
    ([0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 47], 11),
])
def test_settling_edges_count_to_the_first_edge_that_keeps_the_last_word(words, edges):
    assert post_converter.settling_edges(words) == edges


def test_recovery_record_of_known_answer(folder, capsys):
    # a converter that reads the DC overload as 0 with OVR high, gives two wrong words after the
    # step and then code 47
    count = int(RECOVERY_STOP / PERIOD) + 2
    words = []
    for slot in range(count):
        edge = PERIOD / 2 + (slot - 1 - post_converter.LATENCY) * PERIOD
        if edge < post_converter.RECOVERY_FIRST_EDGE - 1e-12:
            words.append((0, 1))
        elif edge < post_converter.RECOVERY_FIRST_EDGE + 1.5 * PERIOD:
            words.append((12 if edge < post_converter.RECOVERY_FIRST_EDGE + 0.5 * PERIOD else 45, 0))
        else:
            words.append((47, 0))
    write_words(folder, words)
    post_converter.recovery()
    printed = capsys.readouterr().out
    print(printed)
    assert "words after the step: 12 45 47 47 47 47 47 47 47 47 47" in printed
    assert "overload_words_wrong = 0" in printed
    assert "recovery_code = 47" in printed
    assert "recovery_edges = 3" in printed

    # a word of the held overload with OVR low is counted
    slot = post_converter.FIRST_VALID + 1
    words[slot] = (0, 0)
    write_words(folder, words)
    post_converter.recovery()
    assert "overload_words_wrong = 1" in capsys.readouterr().out
