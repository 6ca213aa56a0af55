"""Tests of the access bench's post step (benches/measure_access.py) on typed-out cases in
tests/cases/access (made by tests/cases/access/make_cases.py)."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "access")
spec = importlib.util.spec_from_file_location("measure_access", os.path.join(ROOT, "benches", "measure_access.py"))
ma = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ma)


def run(case):
    d = os.path.join(CASES, case)
    t, w = ma.read_wave(os.path.join(d, "access_wave.txt"))
    return ma.figures(t, w, ma.read_sigma(os.path.join(d, "sigma_offset_mv.txt")))


def test_nominal_known_answers():
    f = run("nominal")
    assert f["t_access_1_ns"] == pytest.approx(2.0, abs=1e-6)
    assert f["t_access_0_ns"] == pytest.approx(2.5, abs=1e-6)
    assert f["t_access_ns"] == pytest.approx(2.5, abs=1e-6)
    assert f["split_1_mv"] == pytest.approx(100.0, abs=1e-3)
    assert f["split_0_mv"] == pytest.approx(100.0, abs=1e-3)
    assert f["sense_margin_mv"] == pytest.approx(60.0, abs=1e-3)
    assert f["split_mv"] == pytest.approx(100.0, abs=1e-3)
    assert f["sigma_offset_mv"] == pytest.approx(10.0, abs=1e-9)
    # the 100 mV dips at 50 and 192 ns lie outside the accesses; the 40 mV one at 135 ns is inside
    assert f["vddp_droop_mv"] == pytest.approx(40.0, abs=1e-3)
    assert f["read_bits_correct"] == 32


def test_droop_in_the_last_cycle_counts():
    f = run("late_droop")
    assert f["vddp_droop_mv"] == pytest.approx(70.0, abs=1e-3)


def test_worst_in_the_other_order():
    f = run("read1_slower")
    assert f["t_access_1_ns"] == pytest.approx(3.0, abs=1e-6)
    assert f["t_access_0_ns"] == pytest.approx(2.5, abs=1e-6)
    assert f["t_access_ns"] == pytest.approx(3.0, abs=1e-6)
    assert f["split_1_mv"] == pytest.approx(80.0, abs=1e-3)
    assert f["split_0_mv"] == pytest.approx(100.0, abs=1e-3)
    assert f["split_mv"] == pytest.approx(80.0, abs=1e-3)
    assert f["sense_margin_mv"] == pytest.approx(40.0, abs=1e-3)


def test_smaller_split_in_the_other_order():
    f = run("split0_smaller")
    assert f["split_1_mv"] == pytest.approx(100.0, abs=1e-3)
    assert f["split_0_mv"] == pytest.approx(50.0, abs=1e-3)
    assert f["split_mv"] == pytest.approx(50.0, abs=1e-3)
    assert f["sense_margin_mv"] == pytest.approx(10.0, abs=1e-3)


def test_glitch_counts_the_last_crossing():
    f = run("glitch")
    assert f["t_access_1_ns"] == pytest.approx(2.0, abs=1e-6)


def test_wrong_value_fails():
    with pytest.raises(ma.MeasureError):
        run("wrong_value")


@pytest.mark.parametrize("case", ["garbled", "short", "no_sigma", "absent"])
def test_bad_input_fails(case):
    with pytest.raises(ma.MeasureError):
        run(case)


def test_main_exit_codes(capsys):
    assert ma.main(["x", os.path.join(CASES, "nominal")]) == 0
    out = capsys.readouterr().out
    assert "t_access_ns = 2.5000" in out
    assert ma.main(["x", os.path.join(CASES, "garbled")]) == 1
