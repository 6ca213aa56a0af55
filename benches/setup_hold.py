#!/usr/bin/env python3
"""cupram setup and hold at the pins CEN, WEN, A0..A3, D0..D15 against CLK rising (command bench).

The input registers of the top level (benches/setup_hold_regs.spice, typed out by
benches/gen_setup_hold.py from spice/cupram.spice; checked here to be up to date) with their clock
buffer and what hangs on their outputs, on VDDP = vdd. Every pin is driven through a kit buffer
(sg13g2_buf_1, CLK sg13g2_buf_4) on VDRV = vdd from a PWL source with 0.1 ns edges, as in the
whole-macro benches. CLK runs at 50 MHz (high 10 ns).

ACT is low, so the control block admits no access: WE stays low and the data latches close on the
clock gate alone, as at a write after an idle cycle, the latest close and so the longest hold. (At
a write after a write, WE rises with CLK and closes them sooner: in a run at tt with ACT high, and
the data pins' tests in another order, their hold was up to 11 ps shorter and their setup up to
10 ps longer, still below 0.) The control's inputs load the registers as in the macro; the
supplies are ideal, so its activity in an access would not reach them.

A register takes the right value at edge e if, 5 ns after e, its output is within 20 % of the rail
of the value that the pin had to give: the new value of a data edge before e (setup), the old one
of a data edge after e (hold). CE_R = not CEN, WR_R = not WEN, AR = A, DR = D. For CEN and WEN the
clock gate must be right too: CLKDG high at e + 5 ns exactly when CEN and WEN were both 0 at e. The
data latches close on a write edge, so A and D are tested at edges with CEN = WEN = 0 held, CEN with
WEN = 0 held and WEN with CEN = 0 held (with both moving, the gate's AND would hide the later of
two pins that ought to stop a write). A pin takes its test's old value as CLK falls before the edge.

Searches: one for each pin, kind (setup, hold) and data edge (rise, fall), 88 in all, on the data
source's edge against the CLK source's, over the kind's WINDOW. Bisection with a fixed step count:
each round is one ngspice run in which every search tests the midpoint of its interval; a pass moves
the interval's top there, a fail its bottom. After N_STEPS = 7 rounds every interval is 10 ps wide.
A round is 13 cycles: a first edge that sets every register (the first edge after the operating
point sampled about 30 ps late in a run at tt), four edges for A and D (all of them with the same
kind and edge, so that the data lines move together), four for CEN and four for WEN. The figure of
a search is the time at the pins (50 % crossings of the pin and of CLK at the pin) of its smallest
passing point: setup = CLK - pin, hold = pin - CLK. A search that saw no failing or no passing
point fails the bench, as do a failed run and a missing or garbled waveform.

Prints setup_ns and hold_ns (the largest over pins and edges), setup_<pin>_ns and hold_<pin>_ns
(each pin's, the larger of its two edges), and writes setup_hold.txt in $SIGNOFF_DIR (every
search's last interval and figure).
usage: python3 benches/setup_hold.py   (from the project's root, in signoff's environment:
       SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_VDD)
"""
import os
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

PERIOD, HIGH, FIRST = 20.0, 10.0, 10.0  # ns: CLK period, high time, first rising edge
EDGE = 0.1  # ns: source ramps
# ns after an edge: a pin takes the next test's old value as CLK falls, so that the registers'
# response to both falls in one stretch of small time steps
SETTLE = HIGH
SAMPLE = 5.0  # ns after an edge: outputs judged
# ns: the search interval of each kind (offset of the data source's edge against the CLK
# source's, before the edge for setup, after it for hold). The data latches sample late (behind
# the clock gate and the DG line), which moves their setup below 0 and their hold above; the
# flops sample near the edge. Each interval is 1.28 ns wide, so that 7 steps end at 10 ps.
WINDOW = {"setup": (-0.96, 0.32), "hold": (-0.32, 0.96)}
N_STEPS = 7
RES = 0.01
TSTEP_MAX = 4.0  # ns: maximum step of the transient (every edge is a source breakpoint)

AD = [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]
PINS = ["CEN", "WEN"] + AD
OUT = {"CEN": "ce_r", "WEN": "wr_r", **{f"A{i}": f"ar{i}" for i in range(4)},
       **{f"D{i}": f"dr{i}" for i in range(16)}}
INVERTED = ("CEN", "WEN")  # their registers hold the pin's complement
# consecutive entries share the value between them (a rising setup ends at 1, a falling hold
# starts there), so that a pin that steps through the list moves only at its tests
KINDS = [("setup", "rise"), ("hold", "fall"), ("setup", "fall"), ("hold", "rise")]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- searches
def new_searches(pins=PINS):
    return {(p, k, e): {"lo": WINDOW[k][0], "hi": WINDOW[k][1], "pass_seen": False,
                        "fail_seen": False, "pin_ns": None}
            for p in pins for k, e in KINDS}


def midpoint(s):
    return (s["lo"] + s["hi"]) / 2


def narrow(s, offset, passed, pin_ns):
    """One bisection step: a pass at offset moves the interval's top there, a fail its bottom."""
    if not s["lo"] < offset < s["hi"]:
        raise BenchError(f"offset {offset:.4f} ns outside the interval "
                         f"{s['lo']:.4f} to {s['hi']:.4f}")
    if passed:
        s["hi"], s["pin_ns"], s["pass_seen"] = offset, pin_ns, True
    else:
        s["lo"], s["fail_seen"] = offset, True


def result(s, key):
    """The search's figure (ns at the pins) once its interval is RES wide."""
    if not (s["pass_seen"] and s["fail_seen"]):
        what = "passing" if not s["pass_seen"] else "failing"
        lo, hi = WINDOW[key[1]]
        raise BenchError(f"{key}: no {what} point in {lo} to {hi} ns")
    if s["hi"] - s["lo"] > RES + 1e-9:
        raise BenchError(f"{key}: interval {s['hi'] - s['lo']:.4f} ns, over {RES:.4f} ns")
    return s["pin_ns"]


def figures(searches):
    """name -> ns: each pin's setup and hold (the larger over its edges), and the largest of all."""
    pins = list(dict.fromkeys(p for p, _, _ in searches))
    out = {}
    for kind in ("setup", "hold"):
        per = {p: max(result(searches[(p, kind, e)], (p, kind, e)) for e in ("rise", "fall"))
               for p in pins}
        out[f"{kind}_ns"] = max(per.values())
        out.update({f"{kind}_{p.lower()}_ns": v for p, v in per.items()})
    return out


# ---------------------------------------------------------------- one round
def schedule(searches):
    """The round's cycles, each {'hold': pin -> value held at its edge, 'tests': pin -> (search key,
    offset)}: a first edge that sets every register, four edges for A and D (CEN = WEN = 0 held;
    at the c-th, every one of them takes KINDS[c]), four for CEN (WEN = 0 held), four for WEN
    (CEN = 0 held). Every search takes one point, its interval's midpoint."""
    cycles = [{"hold": {"CEN": 0, "WEN": 0}, "tests": {}}]
    for kind in KINDS:
        cycles.append({"hold": {"CEN": 0, "WEN": 0}, "tests": {p: (p,) + kind for p in AD}})
    for pin, other in (("CEN", "WEN"), ("WEN", "CEN")):
        for kind in KINDS:
            cycles.append({"hold": {other: 0}, "tests": {pin: (pin,) + kind}})
    for c in cycles:
        c["tests"] = {p: (key, midpoint(searches[key])) for p, key in c["tests"].items()}
    return cycles


def edge_time(k):
    return FIRST + PERIOD * k


def stimulus(cycles):
    """pin -> [(t ns, value)] source events (a ramp starts at t; the first entry, at None, is the
    start value), and the tests' expected values [(cycle, pin, value at the edge, key, offset)].
    A pin starts at the first value that a cycle wants of it (held, or a test's old value) and
    takes each later one 1 ns after the CLK fall before that cycle's edge."""
    wants, changes, expect = [], [], []
    for k, c in enumerate(cycles):
        e = edge_time(k)
        want, change = dict(c["hold"]), {}
        for pin, (key, off) in c["tests"].items():
            _, kind, edge = key
            old, new = (0, 1) if edge == "rise" else (1, 0)
            want[pin] = old
            change[pin] = (e - off if kind == "setup" else e + off, new)
            expect.append((k, pin, new if kind == "setup" else old, key, off))
        wants.append(want)
        changes.append(change)
    start = {}
    for want in wants:
        for pin, v in want.items():
            start.setdefault(pin, v)
    state = {p: start.get(p, 0) for p in PINS}
    events = {p: [(None, state[p])] for p in PINS}
    for k, (want, change) in enumerate(zip(wants, changes)):
        for pin, v in want.items():
            if state[pin] != v:
                events[pin].append((edge_time(k - 1) + SETTLE, v))
                state[pin] = v
        for pin, (tc, v) in change.items():
            events[pin].append((tc, v))
            state[pin] = v
    return events, expect


def pins_at_edges(cycles, expect):
    """Cycle -> pin -> the value that each held or tested pin has at the cycle's edge."""
    at = {k: dict(c["hold"]) for k, c in enumerate(cycles)}
    for k, pin, v, _, _ in expect:
        at[k][pin] = v
    return at


def ns(t):
    return f"{t:.4f}".rstrip("0").rstrip(".") + "n"


def pwl(ev):
    start = ev[0][1]
    pts = [f"0 {{{start}*vdd}}"]
    last = start
    for t, v in ev[1:]:
        if v == last:
            continue
        pts += [f"{ns(t)} {{{last}*vdd}}", f"{ns(t + EDGE)} {{{v}*vdd}}"]
        last = v
    return " ".join(pts)


def vectors():
    return ["v(clk)"] + [f"v({p.lower()})" for p in PINS] + ["v(xdut.clkdg)"] + [
        f"v(xdut.{OUT[p]})" for p in PINS]


def deck(cycles, events, header, regs, wave):
    n = len(cycles)
    stop = edge_time(n - 1) + SAMPLE + 1.0
    clk = ["0 0"]
    for k in range(n):
        e = edge_time(k)
        clk += [f"{ns(e)} 0", f"{ns(e + EDGE)} {{vdd}}", f"{ns(e + HIGH)} {{vdd}}",
                f"{ns(e + HIGH + EDGE)} 0"]
    vecs = vectors()
    L = ["cupram setup_hold: one bisection round of the input registers' setup and hold",
         f".include {header}", f".include {regs}",
         "VVDDP vddp 0 {vdd}", "VDRV vdrv 0 {vdd}", "VACT act 0 0",
         "VCLK clk_s 0 PWL(" + " ".join(clk) + ")", "XDRVCLK clk clk_s vdrv 0 sg13g2_buf_4"]
    for p in PINS:
        L.append(f"V{p} {p.lower()}_s 0 PWL({pwl(events[p])})")
        L.append(f"XDRV{p} {p.lower()} {p.lower()}_s vdrv 0 sg13g2_buf_1")
    L.append("XDUT clk " + " ".join(p.lower() for p in PINS) + " act vddp 0 setup_hold_regs")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "save " + " ".join(vecs),
          f"tran 100p {ns(stop)} 0 {ns(TSTEP_MAX)}",
          "let tend = time[length(time)-1]",
          f"if tend < {stop * 1e-9 * 0.9999:.6e}",
          "  echo \"ERROR: the transient stopped early\"", "  quit 3", "end",
          f"wrdata {wave} " + " ".join(vecs), "rusage time totiter traniter tranpoints tranaccpt",
          "quit 0", ".endc", ".end"]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- waveforms
def read_wave(path, vecs):
    """column name -> values, from ngspice's wrdata (one time column, wr_vecnames)."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise BenchError(f"cannot read {path}: {e.strerror}")
    if not head or head[0] != "time" or head[1:] != vecs:
        raise BenchError(f"{path}: columns {head[:4]}... are not time and the {len(vecs)} expected")
    try:
        rows = [[float(x) for x in r] for r in rows]
    except ValueError:
        raise BenchError(f"{path}: a line that is not numbers")
    if len(rows) < 2 or any(len(r) != len(head) for r in rows):
        raise BenchError(f"{path}: empty, or a row of the wrong length")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise BenchError(f"{path}: time does not increase")
    return {name: list(col) for name, col in zip(head, zip(*rows))}


def crossing(t, v, level, near, window=2.0):
    """The crossing (linear between points, ns) of v through level closest to near (ns), within
    window ns of it."""
    best = None
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if a == 0:
            tc = t[i - 1]
        elif (a > 0) == (b > 0) or a == b:
            continue
        else:
            tc = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
        tc *= 1e9
        if abs(tc - near) <= window and (best is None or abs(tc - near) < abs(best - near)):
            best = tc
    if best is None:
        raise BenchError(f"no crossing of {level:.3f} V within {window} ns of {near:.3f} ns")
    return best


def value_at(t, v, at_ns):
    at = at_ns * 1e-9
    for i in range(1, len(t)):
        if t[i] >= at:
            f = (at - t[i - 1]) / (t[i] - t[i - 1])
            return v[i - 1] + f * (v[i] - v[i - 1])
    raise BenchError(f"the waveform ends before {at_ns:.3f} ns")


def level(x, vdd):
    """1, 0, or None for a level between 20 % and 80 % of the rail."""
    if x >= 0.8 * vdd:
        return 1
    if x <= 0.2 * vdd:
        return 0
    return None


def judge(wave, cycles, expect, vdd):
    """[(key, offset, passed, pin_ns)] for every test of the round."""
    t = wave["time"]
    at = pins_at_edges(cycles, expect)
    out = []
    for k, pin, v, key, off in expect:
        e = edge_time(k)
        t_clk = crossing(t, wave["v(clk)"], vdd / 2, e + EDGE / 2)
        kind = key[1]
        t_src = e - off if kind == "setup" else e + off
        t_pin = crossing(t, wave[f"v({pin.lower()})"], vdd / 2, t_src + EDGE / 2)
        pin_ns = t_clk - t_pin if kind == "setup" else t_pin - t_clk
        got = level(value_at(t, wave[f"v(xdut.{OUT[pin]})"], e + SAMPLE), vdd)
        ok = got == (1 - v if pin in INVERTED else v)
        if pin in INVERTED:
            write = at[k].get("CEN") == 0 and at[k].get("WEN") == 0
            ok = ok and level(value_at(t, wave["v(xdut.clkdg)"], e + SAMPLE), vdd) == int(write)
        out.append((key, off, ok, pin_ns))
    return out


# ---------------------------------------------------------------- the bench
def run_round(n, searches, env):
    cycles = schedule(searches)
    events, expect = stimulus(cycles)
    d = env["dir"]
    wave = os.path.join(d, f"round{n}.txt")
    path = os.path.join(d, f"round{n}.sp")
    with open(path, "w") as f:
        f.write(deck(cycles, events, env["header"], env["regs"], wave))
    with open(os.path.join(d, f"round{n}.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", path], cwd=d, stdout=log, stderr=subprocess.STDOUT,
                           env=dict(os.environ, PDK="ihp-sg13g2"))
    if r.returncode != 0:
        raise BenchError(f"ngspice exited with {r.returncode} in round {n} (see round{n}.log)")
    for key, off, ok, pin_ns in judge(read_wave(wave, vectors()), cycles, expect, env["vdd"]):
        narrow(searches[key], off, ok, pin_ns)


def spiceinit(d):
    """The kit's ngspice start file (the models' OSDI) beside the decks."""
    src = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                       ".spiceinit")
    shutil.copy(src, os.path.join(d, ".spiceinit"))


def main():
    import gen_setup_hold
    try:
        env = {"dir": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
               "vdd": float(os.environ["SIGNOFF_VDD"]), "regs": gen_setup_hold.OUT}
    except (KeyError, ValueError) as e:
        print(f"error: signoff's environment is missing or wrong ({e})", file=sys.stderr)
        return 1
    if gen_setup_hold.main(["", "--check"]) != 0:
        return 1
    try:
        spiceinit(env["dir"])
        searches = new_searches()
        for n in range(1, N_STEPS + 1):
            t0 = time.time()
            run_round(n, searches, env)
            print(f"note: round {n} of {N_STEPS}: {time.time() - t0:.1f} s", file=sys.stderr)
        figs = figures(searches)
    except (BenchError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(env["dir"], "setup_hold.txt"), "w") as f:
        f.write("pin kind edge  lo_ns hi_ns (source offsets)  pin_ns\n")
        for (p, k, e), s in searches.items():
            f.write(f"{p} {k} {e}  {s['lo']:.4f} {s['hi']:.4f}  {s['pin_ns']:.4f}\n")
    for name, v in figs.items():
        print(f"{name} = {v:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
