"""Geometric program (sizing.gp) on a problem with a closed-form optimum."""
import os
import tomllib

import numpy as np
import pytest

from sizing import gp

CASES = os.path.join(os.path.dirname(__file__), "cases", "sizing")


def problem():
    with open(os.path.join(CASES, "gp_closed_form.toml"), "rb") as fh:
        return tomllib.load(fh)


def test_closed_form_optimum():
    p = problem()
    x, info = gp.solve(lambda x: 1.0 / (x[0] * x[1]),
                       [("budget", lambda x: p["a"] * x[0] + p["b"] * x[1])], p["lo"], p["hi"])
    assert x == pytest.approx(p["x_opt"], rel=1e-4)
    assert info["objective"] == pytest.approx(p["objective"], rel=1e-4)
    assert info["active"] == ["budget"]


def test_generalised_posynomial_with_a_root():
    # minimise x + y subject to sqrt(1/x^2 + 1/y^2) <= 1: x = y = sqrt(2), objective 2 sqrt(2)
    x, info = gp.solve(lambda x: x[0] + x[1], [("rss", lambda x: np.sqrt(x[0] ** -2 + x[1] ** -2))],
                       [1e-2, 1e-2], [1e2, 1e2])
    assert x == pytest.approx([np.sqrt(2), np.sqrt(2)], rel=1e-4)
    assert info["objective"] == pytest.approx(2 * np.sqrt(2), rel=1e-4)


def test_infeasible_is_an_error():
    p = problem()
    with pytest.raises(gp.GPError):
        gp.solve(lambda x: x[0] * x[1], [("cannot", lambda x: 5.0 / (x[0] * x[1]))], [0.1, 0.1], [1.0, 1.0])
