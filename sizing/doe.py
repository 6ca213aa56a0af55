"""Design of experiments over the bitcell's sizes, in log space.

Six variables (um): W and L of the pull-up (pu), pull-down (pd) and pass gate (pg). The fitting
set is a half fraction of the 2^6 corners of the box (the GP's optimum lies on its edge), the
centre, and a Latin hypercube (best of several seeded draws by the smallest distance between
points). The verification set is a Latin hypercube inside the inner part of the box, interior to
it, and shares no point with the fitting set (checked)."""
import itertools

import numpy as np

NAMES = ("wpu", "lpu", "wpd", "lpd", "wpg", "lpg")
# Box (um). Lower ends are the kit's minimum W 0.15 um and L 0.13 um.
BOX = {
    "wpu": (0.15, 0.30),
    "lpu": (0.13, 0.30),
    "wpd": (0.15, 0.60),
    "lpd": (0.13, 0.20),
    "wpg": (0.15, 0.40),
    "lpg": (0.13, 0.25),
}
SEED = 20260101


def _to_box(z):
    """Unit cube [0, 1]^6 to sizes in um, even in log space."""
    lo = np.log([BOX[n][0] for n in NAMES])
    hi = np.log([BOX[n][1] for n in NAMES])
    return np.exp(lo + np.asarray(z) * (hi - lo))


def to_unit(x):
    lo = np.log([BOX[n][0] for n in NAMES])
    hi = np.log([BOX[n][1] for n in NAMES])
    return (np.log(np.asarray(x)) - lo) / (hi - lo)


def _lhs(n, rng, tries=20):
    best, best_d = None, -1.0
    for _ in range(tries):
        z = np.empty((n, len(NAMES)))
        for j in range(len(NAMES)):
            z[:, j] = (rng.permutation(n) + rng.random(n)) / n
        d = np.min([np.min(np.linalg.norm(z[i + 1:] - z[i], axis=1)) for i in range(n - 1)])
        if d > best_d:
            best, best_d = z, d
    return best


def half_fraction():
    """2^(6-1) corners, the sixth factor the product of the first five (resolution VI)."""
    rows = []
    for bits in itertools.product((0, 1), repeat=5):
        s = [2 * b - 1 for b in bits]
        s.append(int(np.prod(s)))
        rows.append([(v + 1) / 2 for v in s])
    return np.array(rows, dtype=float)


def fitting_set(n_lhs=150, seed=SEED):
    rng = np.random.default_rng(seed)
    z = np.vstack([half_fraction(), np.full((1, len(NAMES)), 0.5), _lhs(n_lhs, rng)])
    return _to_box(z)


def verification_set(n=40, inner=0.8, seed=SEED + 1, fit=None):
    rng = np.random.default_rng(seed)
    z = (1 - inner) / 2 + inner * _lhs(n, rng)
    x = _to_box(z)
    if fit is not None:
        zf = to_unit(fit)
        dmin = min(np.min(np.linalg.norm(zf - to_unit(p), axis=1)) for p in x)
        if dmin < 1e-6:
            raise ValueError("verification set shares a point with the fitting set")
    return x
