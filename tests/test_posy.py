"""Direct posynomial fitting (sizing.posy) on a known posynomial and on a signomial truth."""
import csv
import os

import numpy as np
import pytest

from sizing import posy

CASES = os.path.join(os.path.dirname(__file__), "cases", "sizing")


def load(name):
    with open(os.path.join(CASES, name)) as fh:
        rows = list(csv.reader(fh))[1:]
    a = np.array(rows, dtype=float)
    return a[:, :3], a[:, 3]


def test_recovers_known_posynomial():
    xf, yf = load("posy_known_fit.csv")
    xv, yv = load("posy_known_verify.csv")
    expo = posy.template(3)
    m = posy.fit(xf, yf, expo, scale=np.ones(3))
    q = posy.quality(m, xf, yf, xv, yv)
    assert q["q_oc"] < 0.01 and q["q_tc"] < 0.01 and q["q_wc"] < 0.01
    want = {(0, 0, 0): 1.5, (0, 0, 1): 0.5, (0.5, -0.5, 0): 2.0, (0, -1, 0): 0.25}
    got = {tuple(e): c for c, e in m.terms()}
    for e, c in want.items():
        assert got.get(e, 0.0) == pytest.approx(c, rel=0.01)
    others = sum(c for e, c in got.items() if e not in want)
    assert others < 0.01 * sum(want.values())


def test_reciprocal_model_of_the_same_truth():
    xf, yf = load("posy_known_fit.csv")
    m = posy.fit(xf, 1.0 / yf, posy.template(3), reciprocal=True, scale=np.ones(3))
    assert m(xf) == pytest.approx(1.0 / yf, rel=1e-4)


def test_signomial_truth_is_flagged():
    xf, yf = load("posy_signomial_fit.csv")
    xv, yv = load("posy_signomial_verify.csv")
    m = posy.fit(xf, yf, posy.template(3))
    q = posy.quality(m, xf, yf, xv, yv)
    assert q["q_wc"] > 1.0 and q["q_tc"] > 1.0


def test_bad_samples_refused():
    xf, yf = load("posy_known_fit.csv")
    with pytest.raises(ValueError):
        posy.fit(xf, -yf, posy.template(3))
    with pytest.raises(ValueError):
        posy.fit(xf[:5], yf, posy.template(3))
    y = yf.copy()
    y[3] = np.nan
    with pytest.raises(ValueError):
        posy.fit(xf, y, posy.template(3))
