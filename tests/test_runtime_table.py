"""Tests of the run-time table (tools/runtime_table.py)."""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "runtime_table.py"


def table(tmp_path, text):
    path = tmp_path / "cpu.txt"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_runs_add_up_by_bench_and_corner(tmp_path):
    result = table(tmp_path, "\n".join([
        "    12.0 CPU min  build/signoff/slif/spec/converter_sine/tt",
        "     3.0 CPU min  build/signoff/slif/spec/frontend_dc/tt_sample_1",
        "     2.0 CPU min  build/signoff/slif/spec/frontend_dc/tt_sample_2",
        "     1.5 CPU min  build/signoff/slif/spec/model/slow/dc",
        "     0.5 CPU min  build/signoff/slif/spec/model/slow/tran",
        "     1.0 CPU min  build/signoff/slif/faults/ring_segment_length/run/spec/model/tt/dc",
        "     0.4 CPU min  build/flow",
        "    20.4 CPU min sampled in all",
    ]) + "\n")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| slif | converter_sine | 12.0 |  |  |  | 12.0 |" in lines
    assert "| slif | frontend_dc |  |  |  | 5.0 in 2 | 5.0 |" in lines
    assert "| slif | model |  | 2.0 |  |  | 2.0 |" in lines
    assert "| slif, fault ring_segment_length | model | 1.0 |  |  |  | 1.0 |" in lines
    assert "| outside the benches | preparation, layout checks, flow and tests |  |  |  | 0.4 in 1 | 0.4 |" in lines
    assert lines[-1] == "20.4 CPU minutes sampled in all"


def test_an_unread_line_fails(tmp_path):
    result = table(tmp_path, "    1.0 CPU min  build/flow\nsomething else\n")
    assert result.returncode != 0
    assert "unread line" in result.stderr
