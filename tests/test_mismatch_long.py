"""Tests of the long mismatch run's summary (tools/mismatch_long.py)."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "mismatch_long.py"


def write_dc(spec, sample, dnl, inl, ovr=0):
    run = spec / "frontend_dc" / f"tt_sample_{sample}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"read transfer.dat\ndnl_max_lsb = {dnl}\ninl_max_lsb = {inl}\n"
                                  f"decode_errors = 0\novr_errors = {ovr}\n")


def write_offset(spec, sample, offset):
    run = spec / "gain_offset" / f"tt_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"sweeping the G7 crossing\noffset_mv = {offset}\n")


def summarise(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_counts_samples_over_the_limits(tmp_path):
    spec = tmp_path / "spec"
    write_dc(spec, 1, 0.30, 0.40)
    write_dc(spec, 2, 0.52, 0.61, ovr=1)
    write_dc(spec, 10, 0.40, 0.50)
    for sample, offset in enumerate([-1.0, 0.0, 1.0], start=1):
        write_offset(spec, sample, offset)
    result = summarise(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "frontend_dc: 3 samples with figures, 0 without" in lines
    assert "peak DNL: mean 0.407 LSB, sigma 0.110 LSB, worst 0.520 LSB (sample 2)" in lines
    assert "peak DNL over 0.5 LSB: 1 samples" in lines
    assert "peak INL over 0.6 LSB: 1 samples" in lines
    assert "D or OVR wrong beyond full scale or in the decoded codes: 1 samples (2)" in lines
    assert "gain-stage offset: sigma 1.000 mV (limit 1.0 mV), mean +0.000 mV, largest 1.000 mV" in lines


def test_a_sample_without_its_figure_fails(tmp_path):
    spec = tmp_path / "spec"
    write_dc(spec, 1, 0.30, 0.40)
    broken = spec / "frontend_dc" / "tt_sample_2"
    broken.mkdir(parents=True)
    (broken / "post.log").write_text("transition levels: no crossing\n")
    write_offset(spec, 1, 0.5)
    write_offset(spec, 2, -0.5)
    result = summarise(tmp_path)
    assert result.returncode == 1
    assert "frontend_dc: 1 samples with figures, 1 without" in result.stdout
    assert "no figure: frontend_dc sample 2" in result.stdout


def test_a_missing_run_folder_fails(tmp_path):
    result = summarise(tmp_path)
    assert result.returncode != 0
    assert "no spec folder" in result.stderr


def test_a_bench_without_samples_fails(tmp_path):
    spec = tmp_path / "spec"
    write_dc(spec, 1, 0.30, 0.40)
    (spec / "gain_offset").mkdir()
    result = summarise(tmp_path)
    assert result.returncode == 1
    assert "gain_offset: 0 samples with figures, 0 without" in result.stdout
    assert "no figure: gain_offset, which has no sample folder" in result.stdout


def test_a_frontend_only_run_reads_fast_samples_without_gain_offset(tmp_path):
    spec = tmp_path / "spec"
    for sample, inl in [(1, 0.55), (2, 0.75)]:
        run = spec / "frontend_dc" / f"fast_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"dnl_max_lsb = 0.3\ninl_max_lsb = {inl}\ndecode_errors = 0\novr_errors = 0\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--frontend-only"], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "peak INL over 0.6 LSB: 1 samples" in result.stdout
    assert "gain_offset: not read, because the run holds frontend_dc alone" in result.stdout
