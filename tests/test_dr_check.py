"""Tests of benches/dr_check.py on tests/cases/dr_check (answers in make_cases.py there)."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "dr_check.py")
CASES = os.path.join(HERE, "cases", "dr_check")
DECK = os.path.join(CASES, "deck.sp")


def run(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, env=env)


def figures(r):
    assert r.returncode == 0, r.stderr
    return {k.strip(): int(v) for k, v in (line.split("=") for line in r.stdout.splitlines())}


def test_all_right():
    assert figures(run(DECK, os.path.join(CASES, "ok"))) == {"correct_bits": 32, "expected_bits": 32}


def test_word_zero_written_by_reset_is_caught():
    assert figures(run(DECK, os.path.join(CASES, "bad")))["correct_bits"] == 16


def test_a_bit_between_levels_is_wrong():
    assert figures(run(DECK, os.path.join(CASES, "midlevel")))["correct_bits"] == 31


def test_q_a_cycle_late_is_wrong():
    assert figures(run(DECK, os.path.join(CASES, "late")))["correct_bits"] == 8


def test_a_read_without_ready_counts_nothing():
    assert figures(run(DECK, os.path.join(CASES, "noready")))["correct_bits"] == 16


def test_folder_from_signoff_dir():
    env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "ok"))
    assert figures(run(DECK, env=env))["correct_bits"] == 32


def test_case_that_did_not_happen_fails():
    r = run(os.path.join(CASES, "deck_level.sp"), os.path.join(CASES, "ok"))
    assert r.returncode == 1 and "did not happen" in r.stderr and not r.stdout


def test_missing_or_garbled_inputs_fail():
    ok = os.path.join(CASES, "ok")
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    for args in ((DECK, os.path.join(CASES, "nowhere")),
                 (DECK, os.path.join(CASES, "garbled")),
                 (os.path.join(CASES, "deck_garbled.sp"), ok),
                 (os.path.join(CASES, "make_cases.py"), ok),
                 (os.path.join(CASES, "missing.sp"), ok),
                 (DECK,)):
        r = run(*args, env=env)
        assert r.returncode == 1 and not r.stdout, args
