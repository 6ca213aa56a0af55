"""Largest square of a butterfly (sizing.measure.lobes, sizing.butterfly) on known answers."""
import os
import subprocess
import sys

import pytest

from sizing import butterfly
from sizing.measure import MeasureError, lobes, read_columns

CASES = os.path.join(os.path.dirname(__file__), "cases", "sizing")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case_lobes(name):
    a = read_columns(os.path.join(CASES, name, "butterfly_a.txt"), 4)
    b = read_columns(os.path.join(CASES, name, "butterfly_b.txt"), 4)
    return lobes(a[:, 1], a[:, 3], b[:, 1], b[:, 3])


def test_unequal_lobes_upper_left_smaller():
    ul, lr = case_lobes("butterfly_ul_small")
    assert ul == pytest.approx(0.400, abs=0.005)
    assert lr == pytest.approx(0.500, abs=0.005)
    assert butterfly.margin_mv(os.path.join(CASES, "butterfly_ul_small")) == pytest.approx(400, abs=5)


def test_unequal_lobes_lower_right_smaller():
    ul, lr = case_lobes("butterfly_lr_small")
    assert ul == pytest.approx(0.500, abs=0.005)
    assert lr == pytest.approx(0.400, abs=0.005)
    assert butterfly.margin_mv(os.path.join(CASES, "butterfly_lr_small")) == pytest.approx(400, abs=5)


def test_other_supply():
    ul, lr = case_lobes("butterfly_1v2")
    assert ul == pytest.approx(0.400, abs=0.005)
    assert lr == pytest.approx(0.700, abs=0.005)


def test_garbled_missing_and_empty_refused():
    with pytest.raises(MeasureError, match="not a number"):
        read_columns(os.path.join(CASES, "garbled", "butterfly_a.txt"), 4)
    with pytest.raises(MeasureError, match="empty"):
        read_columns(os.path.join(CASES, "garbled", "butterfly_b.txt"), 4)
    with pytest.raises(MeasureError, match="cannot read"):
        read_columns(os.path.join(CASES, "no_such_case", "butterfly_a.txt"), 4)
    with pytest.raises(MeasureError):
        lobes([0, 1], [1, 0], [0, 1], [1, 0])


def test_post_step_prints_and_fails():
    run = lambda folder: subprocess.run(
        [sys.executable, "-m", "sizing.butterfly", "rnm_mv", os.path.join(CASES, folder)],
        cwd=ROOT, capture_output=True, text=True)
    ok = run("butterfly_ul_small")
    assert ok.returncode == 0 and ok.stdout.startswith("rnm_mv = ")
    assert float(ok.stdout.split("=")[1]) == pytest.approx(400, abs=5)
    bad = run("garbled")
    assert bad.returncode != 0 and bad.stdout == ""
