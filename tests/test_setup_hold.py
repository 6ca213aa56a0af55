"""Tests of the setup and hold bench's measurement (benches/setup_hold.py).

Known answers: a ramp's 50 % crossing; the whole search (schedule, stimulus, judgement, bisection,
figures) run on synthetic waveforms of registers with a known setup and hold at the pins, which it
must find to within its 10 ps step, for each pin and data edge. Worst picks in both orders.
Missing or garbled waveforms (tests/cases/setup_hold, written by make_cases.py there) must fail.
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import setup_hold as B  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "setup_hold")
VDD = 1.2
VECS = ["v(clk)", "v(q)"]


def case(name):
    return os.path.join(CASES, name)


# ---------------------------------------------------------------- waveform reading
def test_crossings_of_a_known_waveform():
    w = B.read_wave(case("good.txt"), VECS)
    t = w["time"]
    assert B.crossing(t, w["v(clk)"], VDD / 2, 10.0) == pytest.approx(10.05, abs=1e-9)
    assert B.crossing(t, w["v(q)"], VDD / 2, 10.0) == pytest.approx(10.40, abs=1e-9)
    # a quarter of the rail is crossed a quarter of the way up the ramp
    assert B.crossing(t, w["v(clk)"], VDD / 4, 10.0) == pytest.approx(10.025, abs=1e-9)
    assert B.value_at(t, w["v(q)"], 10.45) == pytest.approx(0.3, abs=1e-9)
    assert B.level(B.value_at(t, w["v(q)"], 15.0), VDD) == 0
    assert B.level(B.value_at(t, w["v(clk)"], 15.0), VDD) == 1
    assert B.level(0.6, VDD) is None


def test_no_crossing_near_the_time_asked_fails():
    w = B.read_wave(case("good.txt"), VECS)
    with pytest.raises(B.BenchError):
        B.crossing(w["time"], w["v(clk)"], VDD / 2, 15.0)
    with pytest.raises(B.BenchError):
        B.value_at(w["time"], w["v(q)"], 25.0)


@pytest.mark.parametrize("name", ["garbled.txt", "columns.txt", "short_row.txt", "backwards.txt",
                                  "empty.txt", "missing.txt"])
def test_missing_or_garbled_waveforms_fail(name):
    with pytest.raises(B.BenchError):
        B.read_wave(case(name), VECS)


# ---------------------------------------------------------------- the search on known registers
DRV_CLK, DRV_PIN = 0.060, 0.035  # ns: synthetic pin drivers' delays (CLK's, the data pins')


def truth():
    """(pin, kind, edge) -> setup or hold at the pins (ns), unequal in both orders of the edges
    and kinds, of both signs, and not setup = -hold."""
    t = {}
    for i, p in enumerate(B.PINS):
        base = 0.013 * i
        t[(p, "setup", "rise")] = -0.180 + base if p.startswith("D") else 0.043 + base
        t[(p, "setup", "fall")] = t[(p, "setup", "rise")] + (0.031 if i % 2 else -0.027)
        t[(p, "hold", "rise")] = 0.187 - base if p.startswith("D") else -0.012 + base / 2
        t[(p, "hold", "fall")] = t[(p, "hold", "rise")] + (-0.022 if i % 2 else 0.044)
    return t


def synth_wave(cycles, events, expect, true):
    """Waveforms of the round: sources delayed by their drivers, and registers that take the pin's
    new value (setup) or keep its old one (hold) only if the pin moved at least the true setup
    before, or hold after, CLK at the pins; CLKDG high in CLK's high phase when both captured CEN
    and WEN are 0."""
    n = len(cycles)
    stop = B.edge_time(n - 1) + B.SAMPLE + 1.0
    corners = {0.0, stop}
    clk = [(0.0, 0.0)]
    for k in range(n):
        e = B.edge_time(k)
        clk += [(e, 0.0), (e + B.EDGE, VDD), (e + B.HIGH, VDD), (e + B.HIGH + B.EDGE, 0.0)]
    clk = [(t + DRV_CLK, v) for t, v in clk[1:]]
    cols = {"v(clk)": [(0.0, 0.0)] + clk}
    for p in B.PINS:
        ev = events[p]
        pts, last = [(0.0, ev[0][1] * VDD)], ev[0][1]
        for t, v in ev[1:]:
            if v != last:
                pts += [(t + DRV_PIN, last * VDD), (t + B.EDGE + DRV_PIN, v * VDD)]
                last = v
        cols[f"v({p.lower()})"] = pts
    captured = {}  # (cycle, pin) -> value captured at the edge
    for k, c in enumerate(cycles):
        for p, v in c["hold"].items():
            captured[(k, p)] = v
    for k, pin, v, key, off in expect:
        e = B.edge_time(k)
        t_clk = e + DRV_CLK + B.EDGE / 2
        kind = key[1]
        t_pin = (e - off if kind == "setup" else e + off) + DRV_PIN + B.EDGE / 2
        margin = t_clk - t_pin if kind == "setup" else t_pin - t_clk
        ok = margin >= true[key]
        captured[(k, pin)] = v if ok else 1 - v
    for p in B.PINS:
        pts = [(0.0, 0.0)]
        for k in range(n):
            e = B.edge_time(k)
            if (k, p) in captured:
                q = captured[(k, p)]
                q = 1 - q if p in B.INVERTED else q
                pts += [(e + 0.5, pts[-1][1]), (e + 0.6, q * VDD)]
        cols[f"v(xdut.{B.OUT[p]})"] = pts
    gate = [(0.0, 0.0)]
    for k in range(n):
        e = B.edge_time(k)
        write = captured.get((k, "CEN")) == 0 and captured.get((k, "WEN")) == 0
        gate += [(e + 0.5, 0.0), (e + 0.6, VDD * write), (e + B.HIGH, VDD * write),
                 (e + B.HIGH + 0.1, 0.0)]
    cols["v(xdut.clkdg)"] = gate
    for pts in cols.values():
        corners.update(t for t, _ in pts)
    t_ns = np.array(sorted(corners))
    wave = {"time": list(t_ns * 1e-9)}
    for name, pts in cols.items():
        tt, vv = zip(*pts)
        assert all(b > a for a, b in zip(tt, tt[1:])), name
        wave[name] = list(np.interp(t_ns, tt, vv))
    return wave


def run_search(true):
    searches = B.new_searches()
    for _ in range(B.N_STEPS):
        cycles = B.schedule(searches)
        events, expect = B.stimulus(cycles)
        wave = synth_wave(cycles, events, expect, true)
        for key, off, ok, pin_ns in B.judge(wave, cycles, expect, VDD):
            B.narrow(searches[key], off, ok, pin_ns)
    return searches


def test_search_finds_known_setup_and_hold_of_every_pin_and_edge():
    true = truth()
    searches = run_search(true)
    for key, s in searches.items():
        fig = B.result(s, key)
        # the smallest passing point lies at most one step above the true boundary
        assert true[key] - 1e-6 <= fig <= true[key] + B.RES + 1e-6, (key, fig, true[key])
    figs = B.figures(searches)
    for p in B.PINS:
        for kind in ("setup", "hold"):
            worst = max(true[(p, kind, "rise")], true[(p, kind, "fall")])
            assert worst - 1e-6 <= figs[f"{kind}_{p.lower()}_ns"] <= worst + B.RES + 1e-6
    assert figs["setup_ns"] == max(figs[f"setup_{p.lower()}_ns"] for p in B.PINS)
    assert figs["hold_ns"] == max(figs[f"hold_{p.lower()}_ns"] for p in B.PINS)
    assert figs["setup_ns"] == pytest.approx(max(v for k, v in true.items() if k[1] == "setup"),
                                             abs=B.RES + 1e-6)


def test_search_outside_its_window_fails():
    true = truth()
    true[("D3", "hold", "fall")] = B.WINDOW["hold"][1] + 0.2  # no pass in the window
    true[("A1", "setup", "rise")] = B.WINDOW["setup"][0] - 0.2  # no fail in the window
    searches = run_search(true)
    for key in (("D3", "hold", "fall"), ("A1", "setup", "rise")):
        with pytest.raises(B.BenchError):
            B.result(searches[key], key)
    with pytest.raises(B.BenchError):
        B.figures(searches)


# ---------------------------------------------------------------- worst picks, both orders
def done(pin_ns):
    return {"lo": 0.0, "hi": B.RES, "pass_seen": True, "fail_seen": True, "pin_ns": pin_ns}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_edges_and_pins_in_both_orders(order):
    vals = {"rise": 0.050, "fall": 0.120} if order == 0 else {"rise": 0.120, "fall": 0.050}
    s = {}
    for k in ("setup", "hold"):
        for e in ("rise", "fall"):
            s[("CEN", k, e)] = done(vals[e] if k == "setup" else -vals[e])
            s[("D7", k, e)] = done(vals[e] + (0.3 if order else -0.3))
    f = B.figures(s)
    shift = 0.3 if order else -0.3  # D7 the worst pin in one order, CEN in the other
    assert f["setup_cen_ns"] == 0.120 and f["hold_cen_ns"] == -0.050
    assert f["setup_d7_ns"] == pytest.approx(0.120 + shift)
    assert f["hold_d7_ns"] == pytest.approx(0.120 + shift)
    assert f["setup_ns"] == pytest.approx(0.420 if order else 0.120)
    assert f["hold_ns"] == pytest.approx(0.420 if order else -0.050)


def test_bisection_steps_and_refusals():
    s = B.new_searches(["A0"])[("A0", "setup", "rise")]
    lo, hi = B.WINDOW["setup"]
    assert B.midpoint(s) == pytest.approx((lo + hi) / 2)
    B.narrow(s, B.midpoint(s), True, 0.1)
    assert s["hi"] == pytest.approx((lo + hi) / 2) and s["lo"] == lo
    B.narrow(s, B.midpoint(s), False, None)
    assert s["lo"] == pytest.approx((3 * lo + hi) / 4)
    with pytest.raises(B.BenchError):
        B.narrow(s, hi + 0.1, True, 0.0)  # outside the interval
    with pytest.raises(B.BenchError):
        B.result(s, ("A0", "setup", "rise"))  # interval still wide
    assert (hi - lo) / 2 ** B.N_STEPS == pytest.approx(B.RES)


# ---------------------------------------------------------------- schedule and deck
def test_schedule_tests_every_search_once_with_the_right_pins_held():
    searches = B.new_searches()
    cycles = B.schedule(searches)
    assert len(cycles) == 13 and not cycles[0]["tests"]
    seen = [key for c in cycles for key, _ in c["tests"].values()]
    assert sorted(seen) == sorted(searches)
    for c in cycles[1:]:
        pins = set(c["tests"])
        if pins & set(B.AD):
            assert c["hold"] == {"CEN": 0, "WEN": 0} and pins == set(B.AD)
        elif pins == {"CEN"}:
            assert c["hold"] == {"WEN": 0}
        else:
            assert pins == {"WEN"} and c["hold"] == {"CEN": 0}


def test_stimulus_puts_old_and_new_values_where_the_tests_need_them():
    cycles = B.schedule(B.new_searches())
    events, expect = B.stimulus(cycles)

    def value(pin, t):
        v = events[pin][0][1]
        for te, ve in events[pin][1:]:
            if te <= t:
                v = ve
        return v
    for k, pin, v, key, off in expect:
        e = B.edge_time(k)
        kind, edge = key[1], key[2]
        old, new = (0, 1) if edge == "rise" else (1, 0)
        t_move = e - off if kind == "setup" else e + off
        assert value(pin, t_move - 1.0) == old and value(pin, t_move + B.EDGE) == new
        assert v == (new if kind == "setup" else old)
    for k, c in enumerate(cycles):
        for pin, v in c["hold"].items():
            e = B.edge_time(k)
            assert value(pin, e - 2.0) == v == value(pin, e + 2.0)
    for pin, ev in events.items():
        times = [t for t, _ in ev[1:]]
        assert all(b > a + B.EDGE for a, b in zip(times, times[1:])), pin


def test_committed_register_file_is_the_generators_output():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_setup_hold.py"),
                        "--check"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_bench_without_signoffs_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "setup_hold.py")], cwd=ROOT,
                       capture_output=True, text=True, env=env)
    assert r.returncode != 0 and not r.stdout and "error" in r.stderr
