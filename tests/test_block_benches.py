"""Generated ring and front-end block benches."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_block_benches  # noqa: E402
from npn_pairs import read_cells  # noqa: E402


def foreach(lines, variable):
    """The items of every foreach over variable in a deck's lines."""
    return [line.split()[2:] for line in lines if re.fullmatch(rf"\s*foreach {variable} .*", line)]


def instances(cell, pattern):
    return [name for name, _, _ in read_cells()[cell]["instances"] if re.fullmatch(pattern, name)]


def test_stage_headroom_covers_every_sink_and_stage():
    lines = gen_block_benches.stage_headroom()
    sinks = [str(index) for index in range(len(instances("input_core", r"xqsink\d+")))]
    stages = [str(index) for index in range(len(instances("input_core", r"xqta\d+")))]
    assert foreach(lines, "i")[1] == sinks
    assert foreach(lines, "i")[2] == sinks
    assert foreach(lines, "k") == [stages] * 4


def test_stage_headroom_follows_the_constants(monkeypatch):
    monkeypatch.setattr(gen_block_benches, "SINK_UNITS", 3)
    monkeypatch.setattr(gen_block_benches, "STAGES", 2)
    lines = gen_block_benches.stage_headroom()
    assert foreach(lines, "i")[1] == ["0", "1", "2"]
    assert foreach(lines, "k") == [["0", "1"]] * 4


def test_folder_pairs_alternate_outputs():
    assert gen_block_benches.folder_pairs() == {0: "outn", 1: "outp", 2: "outn", 3: "outp"}
    assert gen_block_benches.folders() == ["a", "b", "c", "d"]


def test_ring_delay_drives_every_driver_and_tap():
    lines = gen_block_benches.ring_delay()
    drivers, taps = gen_block_benches.ring_nets()
    assert len(drivers) == 8 and len(taps) == 32
    assert [line.split()[1] for line in lines if line.startswith("ifold")] == drivers
    assert [line.split()[2] for line in lines if line.startswith("itest")] == taps
    assert foreach(lines, "n")[0] == [str(index) for index in range(len(taps))]


def test_fine_comparators_read_the_ring():
    names = gen_block_benches.fine_comparators()
    assert names == [f"xcmp{index}" for index in range(16)]
    coarse = [line.split()[0] for line in gen_block_benches.frontend_ac() if line.endswith(" comparator")]
    assert coarse == names + ["xcmp24", "xcmp40", "xcmpw", "xcmplo", "xcmphi"]
