"""Tests of scripts/seq_flow_check.py on tests/cases/seq_flow (answers in make_cases.py there)."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "seq_flow_check.py")
CASES = os.path.join(HERE, "cases", "seq_flow")


def run(case):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case)],
                          capture_output=True, text=True)


def figures(case):
    r = run(case)
    assert r.returncode == 0, r.stderr
    return {k.strip(): float(v) for k, v in (line.split("=") for line in r.stdout.splitlines())}


def test_clean_run():
    assert figures("clean") == {"violations": 0, "setup_slack_ns": 5.4734, "hold_slack_ns": 0.1456}


def test_worst_corner_in_both_orders():
    assert figures("swapped") == {"violations": 0, "setup_slack_ns": 5.4734, "hold_slack_ns": 0.1456}


def test_violations_counted():
    assert figures("violations")["violations"] == 3


def test_negative_slacks_keep_their_sign():
    f = figures("negative")
    assert f["setup_slack_ns"] == -0.3120 and f["hold_slack_ns"] == -0.0210


def test_missing_garbled_or_disagreeing_reports_fail():
    for case in ("no_fast", "no_drc", "drc_garbled", "drc_cut", "disagree", "unfinished",
                 "sta_garbled", "sta_warning", "sta_inf", "nowhere"):
        r = run(case)
        assert r.returncode == 1 and not r.stdout and r.stderr.startswith("error:"), case
