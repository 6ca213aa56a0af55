"""Parts of the sizing flow: the closest point of an infeasible GP, one constraint's best value
over the box, and the sampler's write margin of one design (sizing.sample._trip) on the typed-out
sweeps of tests/cases/sizing."""
import os

import numpy as np
import pytest

from sizing import gp, sample

CASES = os.path.join(os.path.dirname(__file__), "cases", "sizing")


def test_closest_point_of_an_infeasible_gp():
    # max(4 / x, x) <= 1 has no solution; its smallest worst value is 2, at x = 2 (4 / x = x)
    cons = [("a", lambda x: 4.0 / x[0]), ("b", lambda x: x[0])]
    with pytest.raises(gp.GPError):
        gp.solve(lambda x: x[0], cons, [0.1], [10.0])
    x, worst = gp.closest(cons, [0.1], [10.0])
    assert x[0] == pytest.approx(2.0, rel=1e-4)
    assert worst == pytest.approx(2.0, rel=1e-4)


def test_closest_is_not_fooled_by_the_order_of_constraints():
    # unequal weights, both orders: max(9 / x, x) is smallest at x = 3, value 3
    a = ("a", lambda x: 9.0 / x[0])
    b = ("b", lambda x: x[0])
    for cons in ([a, b], [b, a]):
        x, worst = gp.closest(cons, [0.1], [10.0])
        assert x[0] == pytest.approx(3.0, rel=1e-4) and worst == pytest.approx(3.0, rel=1e-4)


def test_best_alone_at_the_edge_of_the_box():
    # 2 / (x y) on [0.1, 1]^2 is smallest at the upper corner, value 2 (never met there)
    x, g = gp.best_alone(lambda x: 2.0 / (x[0] * x[1]), [0.1, 0.1], [1.0, 1.0])
    assert x == pytest.approx([1.0, 1.0], rel=1e-6)
    assert g == pytest.approx(2.0, rel=1e-6)


def test_sampler_trip_takes_the_worse_side_in_both_orders():
    assert sample._trip(os.path.join(CASES, "trip_bl_worse"), both=True) == pytest.approx(250, abs=1.5)
    assert sample._trip(os.path.join(CASES, "trip_blb_worse"), both=True) == pytest.approx(250, abs=1.5)
    # nominal (one side): the BL write alone
    assert sample._trip(os.path.join(CASES, "trip_blb_worse"), both=False) == pytest.approx(300, abs=1.5)


def test_sampler_trip_no_write_and_garbled():
    # a cell that never writes has no write margin: nan (dropped from the fit, a failed sample
    # in the mismatch check), never a number
    assert np.isnan(sample._trip(os.path.join(CASES, "trip_no_flip"), both=True))
    with pytest.raises(sample.SampleError, match="columns"):
        sample._trip(os.path.join(CASES, "garbled"), both=True)
    with pytest.raises(sample.SampleError):
        sample._trip(os.path.join(CASES, "no_such_case"), both=True)
