"""Judge the sequencer's routed design from the stock flow's run folder (flow/run.sh RUN).

    python3 scripts/seq_flow_check.py [--sta] RUN

--sta first times the routed netlist with its extracted parasitics in OpenSTA (flow/sta.tcl), once
for each of the kit's slow and fast Liberty of sg13g2_stdcell, one corner loaded at a time, with a
5 % derate; it writes RUN/sta/slow.log and RUN/sta/fast.log. Then it reads:
  - the router's final report (reports/.../5_route_drc.rpt): one "violation type:" entry a
    violation, each with its srcs and bbox lines; an empty report is no violation. The router's log
    (logs/.../5_2_route.log) must end its run with "Number of violations = N" for the same N, so that
    a report cut short is not read as clean;
  - each corner's OpenSTA log: one "worst slack max X" and one "worst slack min Y" (ns), and no
    warning or error (check_setup: every register clocked, every port constrained).
Prints violations = N, setup_slack_ns = X and hold_slack_ns = Y (the smallest over both corners).
Exits non-zero, printing nothing on stdout, if a report is missing, garbled or disagrees.
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE = os.path.join("ihp-sg13g2", "cupram_seq", "base")
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "lib")
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"cannot read {path}: {e.strerror}")


def drc_count(text, path):
    """Violations in the router's DRC report: each entry is a type line, a srcs and a bbox line."""
    n = 0
    expect = "type"
    for i, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if expect == "type" and line.startswith("violation type:"):
            n += 1
            expect = "srcs"
        elif expect == "srcs" and line.strip().startswith("srcs:"):
            expect = "bbox"
        elif expect == "bbox" and re.match(r"\s*bbox = \(.*\) - \(.*\) on Layer \S+", line):
            expect = "type"
        else:
            raise ReportError(f"{path}:{i}: unexpected line in the DRC report: {line.strip()!r}")
    if expect != "type":
        raise ReportError(f"{path}: the last violation entry is cut short")
    return n


def route_log_count(text, path):
    """The router's own count at the end of its last run (DRT-0199)."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise ReportError(f"{path}: no final 'Number of violations' line (did the router finish?)")
    return int(found[-1])


def sta_slacks(text, path):
    """(worst setup slack, worst hold slack) in ns from one corner's OpenSTA log."""
    for line in text.splitlines():
        if re.match(r"\s*(Error|Warning)\b", line):
            raise ReportError(f"{path}: {line.strip()}")
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} 'worst slack {kind}' lines, one expected")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{path}: worst slack {kind} {found[0]!r} is not a number")
        if not math.isfinite(value):
            raise ReportError(f"{path}: worst slack {kind} is {found[0]} (no constrained path)")
        slacks.append(value)
    return tuple(slacks)


def run_sta(run):
    results = os.path.join(run, "results", STAGE)
    os.makedirs(os.path.join(run, "sta"), exist_ok=True)
    for corner, lib in CORNERS.items():
        env = dict(os.environ,
                   SEQ_LIB=os.path.join(KIT_LIB, lib),
                   SEQ_NETLIST=os.path.join(results, "6_final.v"),
                   SEQ_SPEF=os.path.join(results, "6_final.spef"),
                   SEQ_SDC=os.path.join(ROOT, "flow", "constraint.sdc"))
        log = os.path.join(run, "sta", corner + ".log")
        with open(log, "w", encoding="utf-8") as f:
            r = subprocess.run(["sta", "-no_init", "-exit", os.path.join(ROOT, "flow", "sta.tcl")],
                               stdout=f, stderr=subprocess.STDOUT, env=env, timeout=600)
        if r.returncode != 0:
            raise ReportError(f"OpenSTA at the {corner} corner exited with {r.returncode} (see {log})")


def judge(run):
    drc_path = os.path.join(run, "reports", STAGE, "5_route_drc.rpt")
    log_path = os.path.join(run, "logs", STAGE, "5_2_route.log")
    violations = drc_count(read(drc_path), drc_path)
    logged = route_log_count(read(log_path), log_path)
    if logged != violations:
        raise ReportError(f"the DRC report lists {violations} violations, the router's log {logged}")
    slacks = {}
    for corner in CORNERS:
        path = os.path.join(run, "sta", corner + ".log")
        slacks[corner] = sta_slacks(read(path), path)
    for corner, (s, h) in slacks.items():
        print(f"note: {corner}: setup slack {s:.4f} ns, hold slack {h:.4f} ns", file=sys.stderr)
    return violations, min(s for s, _ in slacks.values()), min(h for _, h in slacks.values())


def main(argv):
    args = [a for a in argv if a != "--sta"]
    if len(args) != 1 or any(a.startswith("-") for a in args):
        print(__doc__, file=sys.stderr)
        return 2
    run = args[0]
    try:
        if not os.path.isdir(run):
            raise ReportError(f"no run folder {run}")
        if "--sta" in argv:
            run_sta(run)
        violations, setup, hold = judge(run)
    except (ReportError, subprocess.TimeoutExpired, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
