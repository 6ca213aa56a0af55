#!/usr/bin/env python3
"""The README's CI table by bench: the runs, the summed and the slowest wall time of each bench's
runs in one `signoff run` out folder, beside the bench's guard (`minutes` in the configuration).

    python3 scripts/ci_times.py OUT_FOLDER [CONFIG]     (CONFIG defaults to signoff/cupram.toml)

A run is a folder OUT_FOLDER/spec/BENCH/CONDITION (faults' runs under OUT_FOLDER/faults too) that
holds run.sp or run.log.cmd (a deck's run) or command.log.cmd (a command bench's run); its time runs from the first file written there (the deck) to the
last (its log or post step's log), by the files' modification times. Each single-threaded run
holds one core, so the summed minutes are the core-minutes the bench took. A missing folder, a
bench with no run or a run folder with no files fails.
"""
import os
import sys
import tomllib

DEFAULT_GUARD = 30.0  # minutes: signoff's time-out of a run whose bench sets none


class TimesError(Exception):
    pass


def run_minutes(folder):
    """Minutes from the first to the last file written in one run folder."""
    times = [os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, f))]
    if not times:
        raise TimesError(f"{folder}: no files")
    return (max(times) - min(times)) / 60.0


def bench_runs(out):
    """bench -> [minutes of each run], from every spec/BENCH/CONDITION folder below out."""
    if not os.path.isdir(out):
        raise TimesError(f"{out}: missing")
    runs = {}
    for top, dirs, files in os.walk(out):
        if "run.sp" in files or "run.log.cmd" in files or "command.log.cmd" in files:
            parts = os.path.relpath(top, out).split(os.sep)
            if "spec" in parts and len(parts) >= parts.index("spec") + 3:
                bench = parts[parts.index("spec") + 1]
                runs.setdefault(bench, []).append(run_minutes(top))
            dirs[:] = []
    if not runs:
        raise TimesError(f"{out}: no run folders")
    return runs


def guards(config):
    with open(config, "rb") as f:
        return {b["name"]: float(b.get("minutes", DEFAULT_GUARD)) for b in tomllib.load(f).get("bench", [])}


def table(runs, guard):
    L = ["| bench | runs | minutes a run, slowest | minutes summed | guard (minutes) |",
         "|---|---|---|---|---|"]
    for bench in sorted(runs, key=lambda b: -sum(runs[b])):
        m = runs[bench]
        L.append(f"| {bench} | {len(m)} | {max(m):.1f} | {sum(m):.1f} | {guard.get(bench, DEFAULT_GUARD):g} |")
    total = sum(sum(m) for m in runs.values())
    L.append(f"| all | {sum(len(m) for m in runs.values())} | | {total:.1f} | |")
    return "\n".join(L)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    config = argv[2] if len(argv) == 3 else "signoff/cupram.toml"
    try:
        print(table(bench_runs(argv[1]), guards(config)))
    except (TimesError, OSError) as exc:
        print(f"ci_times: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
