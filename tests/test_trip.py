"""Bitline trip voltage (sizing.measure.trip_voltage, sizing.trip) on known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

from sizing import trip
from sizing.measure import MeasureError, trip_voltage

CASES = os.path.join(os.path.dirname(__file__), "cases", "sizing")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_worse_side_taken_in_both_orders():
    assert trip.write_margin_mv(os.path.join(CASES, "trip_bl_worse")) == pytest.approx(250, abs=1.5)
    assert trip.write_margin_mv(os.path.join(CASES, "trip_blb_worse")) == pytest.approx(250, abs=1.5)


def test_known_trip_and_direction():
    bl = np.linspace(1.0, 0.0, 101)
    q = np.where(bl > 0.3, 1.0, 0.0)
    assert trip_voltage(bl, q, 1.0 - q) == pytest.approx(0.3, abs=0.011)
    # a node that starts at 0 is not the written node: refused, never read as a trip
    with pytest.raises(MeasureError, match="does not hold 1"):
        trip_voltage(bl, 1.0 - q, q)
    # a rising sweep is refused
    with pytest.raises(MeasureError, match="monotonically"):
        trip_voltage(bl[::-1], q[::-1], 1.0 - q[::-1])


def test_no_flip_and_garbled_refused():
    with pytest.raises(MeasureError, match="never flipped"):
        trip.write_margin_mv(os.path.join(CASES, "trip_no_flip"))
    with pytest.raises(MeasureError, match="columns"):
        trip.write_margin_mv(os.path.join(CASES, "garbled"))
    with pytest.raises(MeasureError, match="cannot read"):
        trip.write_margin_mv(os.path.join(CASES, "no_such_case"))


def test_post_step_prints_and_fails():
    run = lambda folder: subprocess.run(
        [sys.executable, "-m", "sizing.trip", "wm_mv", os.path.join(CASES, folder)],
        cwd=ROOT, capture_output=True, text=True)
    ok = run("trip_bl_worse")
    assert ok.returncode == 0 and float(ok.stdout.split("=")[1]) == pytest.approx(250, abs=1.5)
    bad = run("trip_no_flip")
    assert bad.returncode != 0 and bad.stdout == ""
