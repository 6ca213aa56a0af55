"""Geometric program in log variables, solved with scipy (SLSQP).

minimise f0(x) subject to f_j(x) <= 1 and lo <= x <= hi, with x = exp(y). f0 and every f_j are
posynomials or generalised posynomials (sums, products and positive powers of posynomials, here
a square root for the root-sum-square sigma), so log f(exp(y)) is convex in y and the local
optimum that SLSQP finds is the global one. The solver works on log f0 and log f_j."""
import numpy as np
from scipy.optimize import minimize


class GPError(RuntimeError):
    pass


def solve(objective, constraints, lo, hi, x0=None, tol=1e-10):
    """objective(x) > 0, constraints: list of (name, g(x) > 0) meaning g <= 1. Returns (x, info)."""
    lo = np.asarray(lo, float)
    hi = np.asarray(hi, float)
    ylo, yhi = np.log(lo), np.log(hi)
    y0 = (ylo + yhi) / 2 if x0 is None else np.log(np.asarray(x0, float))
    cons = [{"type": "ineq", "fun": (lambda y, g=g: -np.log(g(np.exp(y))))} for _, g in constraints]
    res = minimize(lambda y: np.log(objective(np.exp(y))), y0, method="SLSQP",
                   bounds=list(zip(ylo, yhi)), constraints=cons,
                   options={"ftol": tol, "maxiter": 500})
    x = np.exp(res.x)
    worst = max([g(x) for _, g in constraints], default=0.0)
    if not res.success or worst > 1 + 1e-6:
        raise GPError(f"GP not solved: {res.message}; worst constraint {worst:.6f}")
    return x, {"objective": float(objective(x)), "iterations": int(res.nit),
               "active": [n for n, g in constraints if g(x) > 1 - 1e-4]}


def closest(constraints, lo, hi, x0=None, tol=1e-10):
    """When no point meets every constraint: the sizes that minimise the worst one,
    min over x of max_j g_j(x) (a GP itself: min t subject to g_j / t <= 1). Returns
    (x, worst g)."""
    lo = np.asarray(lo, float)
    hi = np.asarray(hi, float)
    ylo, yhi = np.log(lo), np.log(hi)
    y0 = (ylo + yhi) / 2 if x0 is None else np.log(np.asarray(x0, float))
    t0 = max(float(np.log(g(np.exp(y0)))) for _, g in constraints) + 1e-3
    cons = [{"type": "ineq", "fun": (lambda z, g=g: z[-1] - np.log(g(np.exp(z[:-1]))))}
            for _, g in constraints]
    res = minimize(lambda z: z[-1], np.append(y0, t0), method="SLSQP",
                   bounds=list(zip(ylo, yhi)) + [(None, None)], constraints=cons,
                   options={"ftol": tol, "maxiter": 500})
    x = np.exp(res.x[:-1])
    return x, max(g(x) for _, g in constraints)


def best_alone(g, lo, hi, tol=1e-10):
    """The smallest value of one constraint g over the box, alone (log-convex: global)."""
    lo = np.asarray(lo, float)
    hi = np.asarray(hi, float)
    ylo, yhi = np.log(lo), np.log(hi)
    res = minimize(lambda y: np.log(g(np.exp(y))), (ylo + yhi) / 2, method="L-BFGS-B",
                   bounds=list(zip(ylo, yhi)), options={"ftol": tol, "maxiter": 500})
    x = np.exp(res.x)
    return x, float(g(x))
