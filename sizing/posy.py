"""Posynomial performance models fitted directly to samples (Daems, Gielen, Sansen, "An Efficient
Optimization-based Technique to Generate Posynomial Performance Models for Analog Integrated
Circuits", DAC 2002).

Section 3.2: a template of terms with constant real exponents, f(x) = sum_k c_k prod_i x_i^a_ik,
whose coefficients c_k >= 0 are fitted directly to the samples; here by non-negative least
squares on the relative error, min sum_j ((f(x_j) - y_j) / y_j)^2 subject to c >= 0.

A lower-bounded performance y (a margin, a current) is modelled as y = 1 / f(x), f a posynomial,
so that y >= t becomes t f(x) <= 1, a posynomial constraint.

Section 3.3 quality figures, here in percent of the sampled range of y (max - min over the
fitting set), each on the model's own output y:
  q_oc  root-mean-square error on the fitting points (the fit's own criterion)
  q_tc  root-mean-square error on the verification points (interior, not used in the fit)
  q_wc  largest error on the verification points
"""
import itertools

import numpy as np
from scipy.optimize import nnls


def template(nvar, single=(-1.0, -0.5, 0.5, 1.0), pair=(-0.5, 0.5)):
    """Exponent rows: a constant, x_i^a for a in single, x_i^a x_j^b for a, b in pair."""
    rows = [np.zeros(nvar)]
    for i in range(nvar):
        for a in single:
            r = np.zeros(nvar)
            r[i] = a
            rows.append(r)
    for i, j in itertools.combinations(range(nvar), 2):
        for a, b in itertools.product(pair, pair):
            r = np.zeros(nvar)
            r[i], r[j] = a, b
            rows.append(r)
    return np.array(rows)


class Posynomial:
    def __init__(self, coef, expo, reciprocal=False, scale=None):
        self.coef = np.asarray(coef, dtype=float)
        self.expo = np.asarray(expo, dtype=float)
        self.reciprocal = reciprocal
        self.scale = np.ones(self.expo.shape[1]) if scale is None else np.asarray(scale, float)

    def posy(self, x):
        """The posynomial itself at x (rows of sizes)."""
        z = np.atleast_2d(np.asarray(x, dtype=float)) / self.scale
        return np.exp(np.log(z) @ self.expo.T) @ self.coef

    def __call__(self, x):
        p = self.posy(x)
        return 1.0 / p if self.reciprocal else p

    def terms(self):
        keep = self.coef > 0
        return [(float(c), [float(a) for a in e]) for c, e in zip(self.coef[keep], self.expo[keep])]


def fit(x, y, expo, reciprocal=False, scale=None):
    """Direct fit of the template expo to samples (x rows, y values); coefficients >= 0."""
    x = np.atleast_2d(np.asarray(x, dtype=float))
    y = np.asarray(y, dtype=float)
    if x.shape[0] != y.size or x.shape[0] < 2:
        raise ValueError("fit: x and y must have the same number of samples (at least 2)")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("fit: non-finite samples")
    if np.any(x <= 0) or np.any(y <= 0):
        raise ValueError("fit: a posynomial model needs positive variables and values")
    target = 1.0 / y if reciprocal else y
    scale = np.exp(np.mean(np.log(x), axis=0)) if scale is None else np.asarray(scale, float)
    z = x / scale
    basis = np.exp(np.log(z) @ np.asarray(expo, float).T)
    a = basis / target[:, None]
    coef, _ = nnls(a, np.ones_like(target), maxiter=50 * a.shape[1])
    return Posynomial(coef, expo, reciprocal, scale)


def quality(model, x_fit, y_fit, x_ver, y_ver):
    """q_oc, q_tc, q_wc in percent of the sampled range of y (fitting set)."""
    y_fit = np.asarray(y_fit, float)
    y_ver = np.asarray(y_ver, float)
    span = float(np.max(y_fit) - np.min(y_fit))
    if not span > 0:
        raise ValueError("quality: the sampled values have no range")
    e_fit = model(x_fit) - y_fit
    e_ver = model(x_ver) - y_ver
    return {
        "q_oc": 100.0 * float(np.sqrt(np.mean(e_fit ** 2))) / span,
        "q_tc": 100.0 * float(np.sqrt(np.mean(e_ver ** 2))) / span,
        "q_wc": 100.0 * float(np.max(np.abs(e_ver))) / span,
        "range": span,
    }
