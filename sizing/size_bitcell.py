"""The bitcell's sizing flow (make size): samples, posynomial models, GP, mismatch check.

1. Design of experiments (sizing.doe): a fitting set and an interior verification set.
2. ngspice samples (sizing.sample) at ss_cold, sf_cold, ff_hot, fs_hot, all 1.08 V: read margin,
   write margin, hold margin at the corner's own DC retention VDDA, read current (also at ss and
   sf, 125 C); tt too, for the prediction there only (no constraint); one CSV,
   build/sizing/samples.csv, read back before fitting.
3. Models (sizing.posy): each margin and read current at each sampled condition as 1/posynomial,
   fitted directly with non-negative coefficients; q_oc, q_tc, q_wc on the verification points.
4. Sigma: a Pelgrom area term, root-sum-square over the cell's six devices,
   P(x) = sqrt(sum_d A_d^2 / (W_d L_d)), A_d^2 = A_VT^2 + (A_mu V_ov / 2)^2 with the kit's
   A_VT = 3.9 mV um (nmos), 2.2 mV um (pmos), A_mu = 0.5 %um (nmos), 0.33 %um (pmos) and
   V_ov = 0.4 V; sigma of each margin at each corner = kappa P(x), kappa from a 30-sample
   mismatch run at the optimum (seed 1001; repeated at the new optimum until the sizes move
   under 2 %, at most 4 GPs).
5. GP (sizing.gp): minimise the cell-area estimate subject to, at every sampled corner,
   mean - 4 sigma >= target, target = limit + q_wc (mV) + 2 standard errors of a 30-sample
   mean - 4 s (SE = sigma sqrt(1/30 + 16/58) = 0.556 sigma); read current >= 10 uA + q_wc.
   No point meeting every target: the sizes that minimise the worst constraint, and for each
   target that no size in the box meets alone, its best figure (result.toml [unmet]).
6. Check: the sizes rounded up to the 5 nm grid, 30 mismatch samples of their own (seed 2002) at
   all five corners (tt too) at 1.08 V, beside the models' prediction there.
Writes sizing/result.toml and doc/butterfly_tt.png.

    python3 -m sizing.size_bitcell [--samples build/sizing/samples.csv]   (reuse a sample file)
"""
import argparse
import datetime
import math
import os
import sys
import time

import numpy as np

from . import doe, gp, posy, sample

ROOT = sample.ROOT
WORK = os.path.join(ROOT, "build", "sizing")
LIMITS = {"rnm": 30.0, "wm": 100.0, "hnm": 50.0}   # mV, mean - 4 sigma (specification)
IREAD_MIN = 10.0                                    # uA, architecture section 3 (SAE timing)
N_MC = 30
SE_FACTOR = math.sqrt(1.0 / N_MC + 16.0 / (2 * (N_MC - 1)))
SEED_MC = 1001
SEED_CHECK = 2002                    # the check's own draws, not those that set kappa
A_VT = {"n": 3.9, "p": 2.2}          # mV um
A_MU = {"n": 0.005, "p": 0.0033}     # um (fraction of beta)
V_OV = 0.4
GRID = 0.005                         # um


def area(x):
    """Cell-area estimate (um^2): fixed spacings of 0.9 um across the word line and 1.6 um along
    the bitline, plus the devices side by side (W) and in a row (L). A posynomial; an estimate
    for the GP's objective, not a layout."""
    one = np.ndim(x) == 1
    x = np.atleast_2d(x)
    wpu, lpu, wpd, lpd, wpg, lpg = x.T
    a = (0.9 + wpd + wpg + wpu) * (1.6 + lpd + lpg + lpu)
    return float(a[0]) if one else a


def pelgrom(x):
    """Root-sum-square Pelgrom term of the six devices (mV)."""
    x = np.atleast_2d(x)
    wpu, lpu, wpd, lpd, wpg, lpg = x.T
    # mobility as an equivalent threshold: d(beta)/beta * V_ov / 2, in mV um
    an2 = A_VT["n"] ** 2 + (A_MU["n"] * 1000 * V_OV / 2) ** 2
    ap2 = A_VT["p"] ** 2 + (A_MU["p"] * 1000 * V_OV / 2) ** 2
    return np.sqrt(2 * (ap2 / (wpu * lpu) + an2 / (wpd * lpd) + an2 / (wpg * lpg)))


def fit_models(recs):
    """Models per (figure, condition) from the sample records."""
    expo = posy.template(len(doe.NAMES))
    models = {}
    conds = sorted({r["corner"] for r in recs})
    for cond in conds:
        for key in ("rnm", "wm", "hnm", "iread"):
            fit = [r for r in recs if r["corner"] == cond and r["set"] == "fit" and r[key] is not None]
            ver = [r for r in recs if r["corner"] == cond and r["set"] == "verify" and r[key] is not None]
            if not fit:
                continue
            xf = np.array([r["x"] for r in fit])
            yf = np.array([r[key] for r in fit])
            xv = np.array([r["x"] for r in ver])
            yv = np.array([r[key] for r in ver])
            okf, okv = np.isfinite(yf) & (yf > 0), np.isfinite(yv) & (yv > 0)
            dropped = int((~okf).sum() + (~okv).sum())
            if okf.sum() < 2 * len(expo) // 3 or okv.sum() < 10:
                raise RuntimeError(f"{key} at {cond}: too few usable samples ({okf.sum()}, {okv.sum()})")
            m = posy.fit(xf[okf], yf[okf], expo, reciprocal=True)
            q = posy.quality(m, xf[okf], yf[okf], xv[okv], yv[okv])
            q["dropped"] = dropped
            q["n_fit"], q["n_ver"] = int(okf.sum()), int(okv.sum())
            models[(key, cond)] = (m, q)
    return models


def build_gp(models, kappa):
    cons, terms = [], {}
    for (key, cond), (m, q) in models.items():
        qwc = q["q_wc"] * q["range"] / 100.0
        if cond not in sample.SAMPLED and cond not in sample.IREAD_HOT:
            continue          # tt: a model for the prediction only, no constraint
        if key == "iread":
            t = IREAD_MIN + qwc
            cons.append((f"iread_{cond}", lambda x, m=m, t=t: t * m.posy(x)[0]))
            terms[f"iread_{cond}"] = {"limit_ua": IREAD_MIN, "q_wc_ua": qwc}
            continue
        k = kappa[(key, cond)]
        lim = LIMITS[key]
        f = lambda x, m=m, k=k, lim=lim, qwc=qwc: (lim + qwc + (4 + 2 * SE_FACTOR) * k * pelgrom(x)[0]) * m.posy(x)[0]
        cons.append((f"{key}_{cond}", f))
        terms[f"{key}_{cond}"] = {"limit_mv": lim, "q_wc_mv": qwc, "kappa": k}
    lo = [doe.BOX[n][0] for n in doe.NAMES]
    hi = [doe.BOX[n][1] for n in doe.NAMES]
    return cons, terms, lo, hi


def mismatch_all(x, corners, work, seed=SEED_MC):
    """30 samples at each corner, MAX_JOBS corners at once."""
    import concurrent.futures as cf
    xs = np.tile(np.asarray(x, float), (N_MC, 1))
    res = {}
    with cf.ThreadPoolExecutor(max_workers=sample.MAX_JOBS) as pool:
        futs = {pool.submit(sample.corner_jobs, xs, c, work, seed): c for c in corners}
        for f in cf.as_completed(futs):
            res[futs[f]] = f.result()
    return res


def stats(v):
    v = np.asarray(v, float)
    bad = int(np.sum(~np.isfinite(v)))
    if bad:
        return {"mean": float("nan"), "sigma": float("nan"), "m4s": float("nan"), "failed": bad}
    m, s = float(np.mean(v)), float(np.std(v, ddof=1))
    return {"mean": m, "sigma": s, "m4s": m - 4 * s, "failed": 0}


def toml_val(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    if isinstance(v, (float, np.floating)):
        return "nan" if not np.isfinite(v) else f"{float(v):.6g}"
    if isinstance(v, str):
        return '"' + v.replace('"', "'") + '"'
    if isinstance(v, (list, tuple)):
        return "[" + ", ".join(toml_val(a) for a in v) + "]"
    raise TypeError(type(v))


def plot(x, path, work):
    """Typical butterflies (tt, 1.08 V, nominal) of the sized cell: read and hold."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    r = sample.corner_jobs(np.array([x]), "tt", work)
    folder = os.path.join(work, "tt")
    fig, ax = plt.subplots(1, 2, figsize=(8, 4))
    for a, stem, title, val in ((ax[0], "read", "read (WL on, bitlines at VDD)", r["rnm"][0]),
                                (ax[1], "hold", f"hold at VDDA = {r['vret'][0]:.0f} mV", r["hnm"][0])):
        t = sample._table(os.path.join(folder, stem + "_a.txt"), 2)
        q, qb = t[:, 0], t[:, 1]
        if stem == "hold":
            keep = q <= r["vret"][0] / 1000 + 1e-6
            q, qb = q[keep], qb[keep]
        a.plot(q, qb, label="Q forced")
        a.plot(qb, q, label="QB forced (mirror)")
        a.set_xlabel("Q (V)")
        a.set_ylabel("QB (V)")
        a.set_title(f"{title}: {val:.0f} mV")
        a.set_aspect("equal")
        a.grid(True, alpha=0.3)
        a.legend(fontsize=7)
    fig.suptitle("cupram bitcell, sized (sizing/result.toml), tt 27 C 1.08 V, nominal; made by make size", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return r


def predicted(models, kappa, x, key, c):
    """Model mean, sigma = kappa pelgrom(x) and mean - 4 sigma (mV) at x, or None."""
    if (key, c) not in models or (key, c) not in kappa:
        return None
    mean = float(models[(key, c)][0](x)[0])
    sig = kappa[(key, c)] * float(pelgrom(x)[0])
    return {"mean": mean, "sigma": sig, "m4s": mean - 4 * sig}


def m4s_of(models, kappa, key, c):
    m = models[(key, c)][0]
    k = kappa[(key, c)]
    return lambda x: float(m(x)[0]) - 4 * k * float(pelgrom(x)[0])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", help="reuse this sample CSV instead of running the DOE")
    args = ap.parse_args(argv)
    t0 = time.time()
    os.makedirs(WORK, exist_ok=True)
    xf = doe.fitting_set()
    xv = doe.verification_set(fit=xf)
    csv_path = args.samples or os.path.join(WORK, "samples.csv")
    modelled = sample.SAMPLED + ("tt",)
    if not args.samples:
        print(f"sampling {len(xf)} + {len(xv)} designs at {', '.join(modelled)} and "
              f"{', '.join(sample.IREAD_HOT)} (read current)", flush=True)
        res = sample.sample_all(np.vstack([xf, xv]), os.path.join(WORK, "samples"), corners=modelled)
        sample.write_csv(csv_path, [("fit", xf), ("verify", xv)], res)
    recs = sample.read_csv(csv_path)
    t_sample = time.time() - t0
    print(f"samples: {t_sample / 60:.1f} min", flush=True)
    models = fit_models(recs)
    for (key, cond), (m, q) in sorted(models.items()):
        print(f"model {key:5s} {cond:8s} terms {len(m.terms()):3d}  q_oc {q['q_oc']:.2f}%  "
              f"q_tc {q['q_tc']:.2f}%  q_wc {q['q_wc']:.2f}%  dropped {q['dropped']}", flush=True)

    # GP with kappa from the mismatch run at the optimum, repeated at the new optimum; the
    # mismatch run covers tt too (for the prediction there; tt carries no constraint)
    kappa = {(k, c): 1.0 for k in LIMITS for c in modelled}
    history = []
    x = None
    feasible = True
    worst = None

    def optimum(x0):
        cons, terms, lo, hi = build_gp(models, kappa)
        try:
            xo, info = gp.solve(area, cons, lo, hi, x0=x0)
            return xo, info, True, None, cons, terms
        except gp.GPError:
            xo, w = gp.closest(cons, lo, hi, x0=x0)
            info = {"objective": area(xo), "iterations": 0,
                    "active": [n for n, g in cons if g(xo) > 1 - 1e-4]}
            return xo, info, False, w, cons, terms

    for it in range(4):
        x_new, info, feasible, worst, _, _ = optimum(x)
        print(f"GP {it}: sizes {np.round(x_new, 4)} area {info['objective']:.3f} um2, "
              f"{'feasible' if feasible else f'INFEASIBLE (worst g {worst:.3f})'}, active {info['active']}",
              flush=True)
        moved = None if x is None else float(np.max(np.abs(np.log(x_new / x))))
        x = x_new
        mc = mismatch_all(x, modelled, os.path.join(WORK, f"mc{it}"))
        for key in LIMITS:
            for c in modelled:
                s = stats(mc[c][key])["sigma"]
                if not np.isfinite(s) or s <= 0:
                    raise RuntimeError(f"mismatch run at the optimum: no sigma of {key} at {c}")
                kappa[(key, c)] = s / float(pelgrom(x)[0])
        history.append({"sizes_um": [float(v) for v in x], "area_um2": info["objective"],
                        "moved": moved, "active": info["active"], "feasible": feasible,
                        "kappa": {f"{k}_{c}": v for (k, c), v in kappa.items()}})
        if moved is not None and moved < 0.02:
            break
    # final GP with the last kappa, round to the grid, check at all five corners
    x_opt, info, feasible, worst, cons, terms = optimum(x)
    lo = [doe.BOX[n][0] for n in doe.NAMES]
    hi = [doe.BOX[n][1] for n in doe.NAMES]
    # rounded up (never below the optimum), within the box
    x_grid = np.minimum(np.maximum(np.ceil(x_opt / GRID - 1e-6) * GRID, lo), hi)
    unmet = []
    if not feasible:
        # each constraint alone over the whole box: the ones that cannot be met anywhere
        for name, g in cons:
            xb, gb = gp.best_alone(g, lo, hi)
            if gb > 1 + 1e-6:
                unmet.append((name, xb, gb))
    check = mismatch_all(x_grid, tuple(sample.CORNERS), os.path.join(WORK, "check"), seed=SEED_CHECK)
    nominal = plot(x_grid, os.path.join(ROOT, "doc", "butterfly_tt.png"), os.path.join(WORK, "plot"))
    elapsed = time.time() - t0

    # result.toml
    out = ["# cupram bitcell sizing result. Generated by sizing/size_bitcell.py (do not edit by hand):",
           "# python3 -m sizing.size_bitcell (make size).",
           f"# Run {datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}, "
           f"wall time {elapsed / 60:.1f} min ({t_sample / 60:.1f} min sampling), "
           f"{sample.MAX_JOBS} ngspice at once; all margins at 1.08 V.", ""]
    out.append("[sizes_um]")
    out.append("# optimum of the GP rounded up to the 5 nm grid; these are in xschem/bitcell.sch")
    for n, v in zip(doe.NAMES, x_grid):
        out.append(f"{n} = {v:.3f}")
    out.append("")
    out.append("[optimum]")
    out.append(f"feasible = {toml_val(feasible)}")
    if not feasible:
        out.append("# no point of the box meets every target: sizes_um minimise the worst constraint")
        out.append(f"worst_constraint_g = {toml_val(worst)}")
    out.append(f"sizes_um = {toml_val([float(v) for v in x_opt])}")
    out.append(f"names = {toml_val(list(doe.NAMES))}")
    out.append(f"area_um2 = {toml_val(info['objective'])}")
    out.append(f"area_um2_grid = {toml_val(area(x_grid))}")
    out.append(f"active = {toml_val(info['active'])}")
    out.append(f"area_model = {toml_val('(0.9 + wpd + wpg + wpu) * (1.6 + lpd + lpg + lpu), an estimate')}")
    at_box = [f"{n} {'low' if v < a * 1.001 else 'high'}" for n, v, a, b in zip(doe.NAMES, x_opt, lo, hi)
              if v < a * 1.001 or v > b * 0.999]
    out.append(f"at_box_edge = {toml_val(at_box)}")
    out.append(f"iterations = {len(history)}")
    out.append("")
    if unmet:
        out.append("# targets that no size in the box meets, each alone: the best figure of its model")
        for name, xb, gb in unmet:
            key, cond = name.split("_", 1)
            out.append(f"[unmet.{name}]")
            out.append(f"best_sizes_um = {toml_val([float(v) for v in xb])}")
            out.append(f"best_g = {toml_val(gb)}")
            if key in LIMITS:
                out.append(f"best_model_m4s_mv = {toml_val(m4s_of(models, kappa, key, cond)(xb))}")
            out.append("")
    out.append("[doe]")
    out.append(f"box_um = {toml_val([list(doe.BOX[n]) for n in doe.NAMES])}")
    out.append(f"n_fit = {len(xf)}")
    out.append(f"n_verify = {len(xv)}")
    out.append(f"template_terms = {len(posy.template(len(doe.NAMES)))}")
    out.append(f"sample_file = {toml_val(os.path.relpath(csv_path, ROOT))}")
    out.append(f"conditions = {toml_val(list(modelled) + list(sample.IREAD_HOT))}")
    out.append("")
    for (key, cond), (m, q) in sorted(models.items()):
        out.append(f"[models.{key}.{cond}]")
        out.append(f"form = {toml_val('1 / posynomial; x in um divided by scale')}")
        out.append(f"constrained = {toml_val(cond in sample.SAMPLED or cond in sample.IREAD_HOT)}")
        out.append(f"scale = {toml_val([float(v) for v in m.scale])}")
        terms_ = m.terms()
        out.append(f"coefficients = {toml_val([c for c, _ in terms_])}")
        out.append(f"exponents = {toml_val([e for _, e in terms_])}")
        for qk in ("q_oc", "q_tc", "q_wc"):
            out.append(f"{qk}_pct = {toml_val(q[qk])}")
        out.append(f"range = {toml_val(q['range'])}")
        out.append(f"q_wc_abs = {toml_val(q['q_wc'] * q['range'] / 100.0)}")
        out.append(f"n_fit = {q['n_fit']}")
        out.append(f"n_verify = {q['n_ver']}")
        out.append(f"dropped = {q['dropped']}")
        out.append("")
    out.append("# target = limit + q_wc (mV) + 2 standard errors of a 30-sample mean - 4 s (SE = "
               f"{SE_FACTOR:.3f} sigma); the GP")
    out.append("# holds model mean - 4 sigma >= target, sigma = kappa * pelgrom(x), kappa from the last "
               "mismatch run")
    for name, t in sorted(terms.items()):
        out.append(f"[targets.{name}]")
        for k, v in t.items():
            out.append(f"{k} = {toml_val(v)}")
        g = dict(cons)[name]
        out.append(f"active = {toml_val(name in info['active'])}")
        out.append(f"g_at_optimum = {toml_val(float(g(x_opt)))}")
        if "kappa" in t:
            key, cond = name.split("_", 1)
            m = models[(key, cond)][0]
            sig = t["kappa"] * float(pelgrom(x_opt)[0])
            out.append(f"sigma_mv = {toml_val(sig)}")
            out.append(f"two_se_mv = {toml_val(2 * SE_FACTOR * sig)}")
            out.append(f"target_mv = {toml_val(t['limit_mv'] + t['q_wc_mv'] + 2 * SE_FACTOR * sig)}")
            out.append(f"model_mean_mv = {toml_val(float(m(x_opt)[0]))}")
            out.append(f"model_m4s_mv = {toml_val(float(m(x_opt)[0]) - 4 * sig)}")
        else:
            m = models[(name.split("_", 1)[0], name.split("_", 1)[1])][0]
            out.append(f"model_ua = {toml_val(float(m(x_opt)[0]))}")
        out.append("")
    out.append("# each margin at each corner, at sizes_um: predicted (model mean, kappa * pelgrom) and")
    out.append(f"# checked (30 mismatch samples, seed {SEED_CHECK}, not the kappa runs' {SEED_MC}; write: seed "
               f"{SEED_CHECK + 100} + sample), 1.08 V;")
    out.append("# hold at each sample's own DC retention VDDA (power gate and the array's equivalent)")
    misses = []
    for c in sample.CORNERS:
        out.append(f"[check.{c}]")
        out.append(f"constrained = {toml_val(c in sample.SAMPLED)}")
        for key in ("rnm", "wm", "hnm"):
            pr = predicted(models, kappa, x_grid, key, c)
            for sk in ("mean", "sigma", "m4s"):
                out.append(f"{key}_predicted_{sk}_mv = {toml_val(pr[sk] if pr else float('nan'))}")
            s = stats(check[c][key])
            for sk in ("mean", "sigma", "m4s"):
                out.append(f"{key}_checked_{sk}_mv = {toml_val(s[sk])}")
            if s["failed"]:
                out.append(f"{key}_failed_samples = {s['failed']}")
            ok = s["failed"] == 0 and s["m4s"] >= LIMITS[key]
            out.append(f"{key}_limit_mv = {toml_val(LIMITS[key])}")
            out.append(f"{key}_meets = {toml_val(bool(ok))}")
            if not ok:
                misses.append(f"{key} at {c}")
        out.append(f"vret_mean_mv = {toml_val(stats(check[c]['vret'])['mean'])}")
        out.append(f"iread_mean_ua = {toml_val(stats(check[c]['iread'])['mean'])}")
        out.append("")
    out.append("[check.summary]")
    out.append(f"misses = {toml_val(misses)}")
    out.append(f"all_met = {toml_val(not misses)}")
    out.append(f"typical_nominal_rnm_mv = {toml_val(float(nominal['rnm'][0]))}")
    out.append(f"typical_nominal_wm_mv = {toml_val(float(nominal['wm'][0]))}")
    out.append(f"typical_nominal_hnm_mv = {toml_val(float(nominal['hnm'][0]))}")
    out.append(f"typical_nominal_vret_mv = {toml_val(float(nominal['vret'][0]))}")
    out.append("")
    out.append("[history]")
    for i, h in enumerate(history):
        out.append(f"gp{i} = {toml_val(h['sizes_um'])}")
        out.append(f"gp{i}_area_um2 = {toml_val(h['area_um2'])}")
        out.append(f"gp{i}_feasible = {toml_val(h['feasible'])}")
    with open(os.path.join(ROOT, "sizing", "result.toml"), "w") as fh:
        fh.write("\n".join(out) + "\n")
    print(f"sizes (um) {dict(zip(doe.NAMES, np.round(x_grid, 3)))}")
    print("feasible" if feasible else "INFEASIBLE: " + ", ".join(n for n, _, _ in unmet))
    print("misses: " + (", ".join(misses) if misses else "none"))
    print(f"done in {elapsed / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
