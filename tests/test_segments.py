import numpy as np
import pytest

from slif.segments import join


def test_circular_record_joins_in_order():
    record = np.arange(12) % 7
    segments = [np.roll(record, -3 * k)[:5] for k in range(4)]
    joined, mismatches = join(segments, stride=3, overlap=2, circular=True)
    assert joined.tolist() == record.tolist()
    assert mismatches == 0


def test_open_record_keeps_last_overlap():
    record = np.arange(14)
    segments = [record[4 * k:4 * k + 6] for k in range(3)]
    joined, mismatches = join(segments, stride=4, overlap=2, circular=False)
    assert joined.tolist() == list(range(14))
    assert mismatches == 0


def test_counts_differing_overlap_samples():
    segments = [np.array([0, 1, 2, 9]), np.array([2, 3, 4, 5])]
    _, mismatches = join(segments, stride=2, overlap=2, circular=False)
    assert mismatches == 1
    _, mismatches = join(segments, stride=2, overlap=2, circular=True)
    assert mismatches == 1 + 2


def test_rejects_short_segment():
    with pytest.raises(ValueError, match="segment 1 holds 3 codes"):
        join([np.zeros(4), np.zeros(3)], stride=2, overlap=2, circular=False)


def test_segment_decks_are_advanced(monkeypatch):
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root / "benches"))
    import converter8_segments as segments

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    for record in segments.RECORDS.values():
        deck = segments.segment_deck(record, 3 * record.stride).splitlines()
        assert deck[1:3] == [".include header.spice", ".include cells.spice"]
        assert f".param first = {3 * record.stride}" in deck
        assert f".include {root / 'spice' / 'slif8.spice'}" in deck
        assert f"tran 5p {record.stop} 0 100p" in deck
        assert not any("$ROOT" in line for line in deck)
