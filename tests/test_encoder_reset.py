"""Tests of the reset tests' figure reading."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import encoder_reset  # noqa: E402

OUTPUT = """encoder8_reset: RST_N low from 0 ns, released at 22.7 ns
words_read = 94
cleared_words_read = 12
valid_words_read = 82
bits_not_cleared = 2
bits_unknown = 1
unknown_outputs = 3
"""


def test_the_figures_are_read_once_each():
    figures = encoder_reset.read_figures("encoder8_reset", OUTPUT)
    assert figures == dict(words_read=94, cleared_words_read=12, valid_words_read=82, bits_not_cleared=2,
                           bits_unknown=1, unknown_outputs=3)


def test_a_missing_or_repeated_figure_stops_the_test():
    with pytest.raises(SystemExit, match="encoder8_reset printed no single bits_unknown line"):
        encoder_reset.read_figures("encoder8_reset", OUTPUT.replace("bits_unknown = 1\n", ""))
    with pytest.raises(SystemExit, match="no single words_read"):
        encoder_reset.read_figures("encoder8_reset", OUTPUT + "words_read = 94\n")


def test_totals_that_do_not_add_up_stop_the_test():
    with pytest.raises(SystemExit, match="the cleared and the valid"):
        encoder_reset.read_figures("encoder8_reset", OUTPUT.replace("valid_words_read = 82", "valid_words_read = 81"))
    with pytest.raises(SystemExit, match="sum of the two counts"):
        encoder_reset.read_figures("encoder8_reset", OUTPUT.replace("unknown_outputs = 3", "unknown_outputs = 2"))
