#!/usr/bin/env python3
"""Types out the table of every row of the specification, with its limit, its figure at each
condition and its view, from one sign-off run's spec/values.csv, into the generated parts of
doc/datasheet.md and README.md (between the marker lines below), so that the two agree figure for
figure and name the same run.

    python3 scripts/datasheet.py VALUES_CSV "RUN" [--check]

VALUES_CSV is signoff's spec/values.csv of `signoff run signoff/cupram.toml` (columns row, where,
value, unit, netlist); RUN names that run in the tables' captions. Rows and limits are read from
signoff/cupram.toml and the locked signoff/cupram.limits.toml. A row with no figure is printed as
"not measured"; a value that is not a number, a row the configuration does not know or a missing
file fails. --check writes nothing and fails if a document's generated part differs.
"""
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- rows: typed out by scripts/datasheet.py from one sign-off run; do not edit by hand -->"
END = "<!-- end of the typed-out rows -->"
DOCS = ("doc/datasheet.md", "README.md")

# The view each bench simulates (signoff's own label says "on the schematic" for every netlist
# with a schematic part: signoff/pending, view_label).
VIEW = {
    "macro_function": "extracted column, schematic periphery",
    "access": "extracted column, schematic periphery",
    "power": "extracted column, schematic periphery",
    "entry_edge": "extracted column, schematic periphery",
    "reset_write": "extracted column, schematic periphery",
    "reset_admit": "extracted column, schematic periphery",
    "read_margin": "extracted cell",
    "write_margin": "extracted cell",
    "hold_margin": "extracted cell and array, schematic power gate",
    "sa_offset": "extracted column",
    "read_current": "extracted column",
    "column_rw": "extracted column",
    "model": "model against the extracted column",
    "model_rules": "model, block simulations on the extracted column",
    "seq_bench": "model and sequencer RTL",
    "seq_reset": "model and sequencer RTL",
    "seq_flow": "routed sequencer (kit cells)",
    "setup_hold": "schematic (kit cells)",
}


class DatasheetError(Exception):
    pass


def rows_of_config():
    """name -> row table, from the locked limits and the project's configuration, in their order."""
    rows = {}
    for path in ("signoff/cupram.limits.toml", "signoff/cupram.toml"):
        with open(os.path.join(ROOT, path), "rb") as f:
            for r in tomllib.load(f).get("spec", []):
                rows[r["name"]] = r
    return rows


def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    out = {}
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        if rd.fieldnames is None or not {"row", "where", "value", "unit"} <= set(rd.fieldnames):
            raise DatasheetError(f"{path}: not signoff's values.csv (columns {rd.fieldnames})")
        for line in rd:
            try:
                v = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {line['row']}: value {line['value']!r} is not a number")
            if not math.isfinite(v):
                raise DatasheetError(f"{path}: row {line['row']}: value {v}")
            out.setdefault(line["row"], []).append((line["where"], v, line["unit"]))
    if not out:
        raise DatasheetError(f"{path}: no figures")
    return out


def limit(r):
    if "min" in r and "max" in r:
        return f"{r['min']:g}" if r["min"] == r["max"] else f"{r['min']:g} to {r['max']:g}"
    if "min" in r:
        return f"at least {r['min']:g}"
    if "max" in r:
        return f"at most {r['max']:g}"
    return "no limit"


def fmt(v):
    return f"{v:.4g}"


def table(values, run):
    rows = rows_of_config()
    unknown = sorted(set(values) - set(rows))
    if unknown:
        raise DatasheetError("figures of rows the configuration does not have: " + ", ".join(unknown))
    L = [f"Figures of {run}. A row's figure is given at each condition it was judged at; "
         "stretch rows gate nothing.", "",
         "| row | what | limit | unit | figure (condition) | view |", "|---|---|---|---|---|---|"]
    for name, r in rows.items():
        bench = r["figure"].split(".")[0]
        figs = values.get(name)
        fig = "not measured" if not figs else "; ".join(f"{fmt(v)} ({w})" for w, v, _ in figs)
        lim = limit(r) + (" (stretch)" if r.get("stretch") else "")
        L.append(f"| {name} | {r.get('about', '')} | {lim} | {r.get('unit', '')} | {fig} | "
                 f"{VIEW.get(bench, 'see its bench')} |")
    L += ["", "Margins, mean - 4 sigma over the same 30 samples (the goals of the specification):", "",
          "| margin | corner | mean | sigma | mean - 4 sigma | limit |", "|---|---|---|---|---|---|"]
    for m, lim in (("rnm", 30), ("wm", 100), ("hnm", 50)):
        for c in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"):
            mean, sig = values.get(f"{m}_mean_{c}"), values.get(f"{m}_sigma_{c}")
            if not mean or not sig:
                L.append(f"| {m} | {c} | not measured | | | {lim} |")
                continue
            mu, s = mean[0][1], sig[0][1]
            L.append(f"| {m} | {c} | {fmt(mu)} | {fmt(s)} | {fmt(mu - 4 * s)} | {lim} |")
    return "\n".join(L) + "\n"


def splice(text, body, path):
    if BEGIN not in text or END not in text:
        raise DatasheetError(f"{path}: no marker lines for the typed-out rows")
    a = text.index(BEGIN) + len(BEGIN)
    b = text.index(END)
    return text[:a] + "\n" + body + text[b:]


def main(argv):
    args = [a for a in argv[1:] if not a.startswith("--")]
    check = "--check" in argv[1:]
    if len(args) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        body = table(read_values(args[0]), args[1])
        stale = []
        for doc in DOCS:
            path = os.path.join(ROOT, doc)
            if not os.path.isfile(path):
                raise DatasheetError(f"{doc}: missing")
            old = open(path).read()
            new = splice(old, body, doc)
            if check:
                if new != old:
                    stale.append(doc)
            else:
                with open(path, "w") as f:
                    f.write(new)
        if stale:
            raise DatasheetError("generated rows differ in " + ", ".join(stale))
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
