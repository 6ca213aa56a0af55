"""Tests of the whole-macro function measurement (benches/macro_check.py) on the synthetic
cases of tests/cases/macro_check (written by make_cases.py there; answers in its docstring)."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import macro_check as M  # noqa: E402

CASES = os.path.join(HERE, "cases", "macro_check")


def test_good_case_known_answers():
    f = M.measure(os.path.join(CASES, "good"))
    assert f["correct_bits"] == 512
    assert f["t_wake_ns"] == pytest.approx(45.0, abs=1e-6)  # PD 50% at 202.5, READY at 247.5
    assert f["wl_wake_max_mv"] == pytest.approx(100.0, abs=1e-6)  # not WL7's 900 mV after wake
    # drawn from VDD in the wake window: 0.3 mA, not the reads' 2 mA nor the 1 mA of opposite sign
    assert f["i_wake_peak_ma"] == pytest.approx(0.3, abs=1e-9)
    # read at phase 2's origin, not in phase 1 (1.2 V both) nor after wake
    assert f["vret_mv"] == pytest.approx(800.0, abs=1e-6)
    assert f["vddp_ret_mv"] == pytest.approx(300.0, abs=1e-6)


def test_wrong_and_unclean_bits_are_not_counted():
    f = M.measure(os.path.join(CASES, "errors"))
    assert f["correct_bits_read1"] == 253
    assert f["correct_bits_read2"] == 253  # two flipped, one at mid-level
    assert f["correct_bits"] == 506


def test_read_before_ready_counts_nothing():
    f = M.measure(os.path.join(CASES, "not_ready"))
    assert f["correct_bits_read2"] == 240


def test_crossing_direction_and_order():
    import numpy as np
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert M.crossing(t, y, 0.5, rising=True) == pytest.approx(0.5)
    assert M.crossing(t, y, 0.5, rising=False) == pytest.approx(1.5)
    assert M.crossing(t, y, 0.5, rising=True, after=1.2) == pytest.approx(2.5)
    with pytest.raises(M.MeasureError):
        M.crossing(t, y, 2.0, rising=True)


def test_garbled_and_missing_fail():
    with pytest.raises(M.MeasureError):
        M.measure(os.path.join(CASES, "garbled"))
    with pytest.raises(M.MeasureError):
        M.measure(os.path.join(CASES, "missing"))
    with pytest.raises(M.MeasureError, match="before phase 2"):
        M.measure(os.path.join(CASES, "short"))
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "macro_check.py"),
                        os.path.join(CASES, "missing")], capture_output=True, text=True)
    assert r.returncode != 0 and "correct_bits" not in r.stdout
