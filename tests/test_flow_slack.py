"""Slack figures of the encoder's flow."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run_flow  # noqa: E402


def test_a_slack_is_rounded_down_to_the_picosecond():
    assert run_flow.slack_ns(-0.00004) == "-0.001"
    assert run_flow.slack_ns(0.0) == "0.000"
    assert run_flow.slack_ns(-0.0) == "0.000"
    assert run_flow.slack_ns(1.0415) == "1.041"
    assert run_flow.slack_ns(1.041) == "1.041"
    assert run_flow.slack_ns(1.013) == "1.013"
    assert run_flow.slack_ns(-1.0415) == "-1.042"


@pytest.mark.parametrize("value", [None, "1.0", float("nan"), float("inf"), True])
def test_a_slack_that_is_no_number_raises(value):
    with pytest.raises(ValueError):
        run_flow.slack_ns(value)


@pytest.mark.parametrize("report", [{}, {"finish__timing__setup__ws": "ERR"}, {"finish__timing__setup__ws": None}])
def test_a_missing_or_non_numeric_metric_stops_the_flow(tmp_path, monkeypatch, report):
    (tmp_path / "6_report.json").write_text(json.dumps(report))
    monkeypatch.setattr(run_flow, "LOGS", tmp_path)
    with pytest.raises(SystemExit):
        run_flow.metric("6_report", "finish__timing__setup__ws")


def test_a_missing_report_stops_the_flow(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "LOGS", tmp_path)
    with pytest.raises(SystemExit):
        run_flow.metric("6_report", "finish__timing__setup__ws")
