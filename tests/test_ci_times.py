"""Tests of the README's CI table by bench (scripts/ci_times.py) on run folders made here with
known modification times."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ci_times as T  # noqa: E402


def make_run(base, bench, cond, minutes, files=("run.sp", "run.log")):
    d = base / "spec" / bench / cond
    d.mkdir(parents=True)
    for name, t in ((files[0], 1000.0), (files[1], 1000.0 + 60.0 * minutes)):
        (d / name).write_text("x")
        os.utime(d / name, (t, t))


def test_known_minutes_slowest_and_sum(tmp_path):
    make_run(tmp_path, "access", "tt_a", 12.0)
    make_run(tmp_path, "access", "tt_b", 18.5)
    make_run(tmp_path, "power", "tt", 15.0)
    runs = T.bench_runs(str(tmp_path))
    assert sorted(runs["access"]) == pytest.approx([12.0, 18.5])
    text = T.table(runs, {"access": 60.0})
    assert "| access | 2 | 18.5 | 30.5 | 60 |" in text
    assert "| power | 1 | 15.0 | 15.0 | 30 |" in text  # no guard set: signoff's default
    assert text.splitlines()[2].startswith("| access")  # the larger sum first
    assert "| all | 3 | | 45.5 | |" in text


def test_command_bench_runs_count(tmp_path):
    # a command bench's run folder holds command.log.cmd and its own files, no run.sp
    make_run(tmp_path, "model", "tt", 4.5, files=("command.log.cmd", "command.log"))
    make_run(tmp_path, "access", "tt", 2.0)
    runs = T.bench_runs(str(tmp_path))
    assert runs["model"] == pytest.approx([4.5])
    assert "| model | 1 | 4.5 | 4.5 | 30 |" in T.table(runs, {})


def test_missing_or_empty_fails(tmp_path):
    with pytest.raises(T.TimesError):
        T.bench_runs(str(tmp_path / "absent"))
    with pytest.raises(T.TimesError):
        T.bench_runs(str(tmp_path))
    (tmp_path / "spec" / "x" / "y").mkdir(parents=True)
    with pytest.raises(T.TimesError):
        T.run_minutes(str(tmp_path / "spec" / "x" / "y"))
