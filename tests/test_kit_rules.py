"""Tests of scripts/kit_rules.py (LU.b and the wide-metal spacing) on the small GDS cases that
tests/cases/kit_rules/make_cases.py writes."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_rules"
sys.path.insert(0, str(ROOT / "scripts"))
import kit_rules  # noqa: E402


@pytest.fixture(scope="module", autouse=True)
def cases():
    subprocess.run([sys.executable, str(CASES / "make_cases.py")], check=True)


def fig(name):
    return kit_rules.measure(str(CASES / f"{name}.gds"))


def test_lu_b_pass_and_distance():
    f = fig("lu_pass")
    assert f["lu_b_violations"] == 0
    # farthest N+ corner (0, 2) to the tie at (12, 0)..(12.5, 0.5): 12.09 um
    assert f["lu_b_max_um"] == pytest.approx(12.094, abs=0.04)


def test_lu_b_fail():
    f = fig("lu_fail")
    assert f["lu_b_violations"] == 1
    assert f["lu_b_max_um"] == pytest.approx(30.037, abs=0.04)


def test_lu_b_worst_in_both_orders():
    a, b = fig("lu_two_a")["lu_b_max_um"], fig("lu_two_b")["lu_b_max_um"]
    assert a == pytest.approx(b, abs=0.001)
    # far area's corner (25, 1) to the tie's corner (40, 0.5): 15.01 um
    assert a == pytest.approx(15.008, abs=0.04)


def test_lu_b_well_and_missing_tie():
    assert fig("lu_in_well")["lu_b_violations"] == 0
    f = fig("lu_no_tie")
    assert f["lu_b_violations"] == 1 and f["lu_b_max_um"] == float("inf")


@pytest.mark.parametrize("name, tag, bad, space", [
    ("m1_wide_fail", "m1", True, 0.20),
    ("m1_wide_pass", "m1", False, 0.23),
    ("m2_wide_fail", "m2", True, 0.22),
    ("m2_wide_pass", "m2", False, 0.25),
    ("m3_10um_fail", "m3_10um", True, 0.50),
    ("m3_10um_pass", "m3_10um", False, 0.65),
    ("tm2_fail", "tm2", True, 4.0),
    ("tm2_pass", "tm2", False, 5.5),
])
def test_wide_spacing(name, tag, bad, space):
    f = fig(name)
    assert (f[f"{tag}_wide_violations"] > 0) is bad
    assert (f["wide_violations"] > 0) is bad
    assert f[f"{tag}_wide_min_space_um"] == pytest.approx(space, abs=0.005)


def test_narrow_lines_and_short_runs_are_not_wide_cases():
    for name in ("m1_narrow_pass", "m1_short_run_pass"):
        f = fig(name)
        assert f["m1_wide_violations"] == 0, name
        assert f["wide_violations"] == 0, name


def test_missing_and_garbled_gds_fail():
    for bad in ("no_such_case.gds", "garbled.gds"):
        r = subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_rules.py"), str(CASES / bad)],
                           capture_output=True, text=True)
        assert r.returncode == 2, bad
        assert "kit_rules:" in r.stderr
        with pytest.raises(kit_rules.RuleError):
            kit_rules.measure(str(CASES / bad))


def test_exit_status_follows_the_rules():
    run = lambda n: subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_rules.py"),
                                    str(CASES / f"{n}.gds")], capture_output=True, text=True)
    assert run("m1_wide_pass").returncode == 0
    assert run("m1_wide_fail").returncode == 1
    assert run("lu_fail").returncode == 1


def test_netlist_must_hold_the_top_cell(tmp_path):
    script = str(ROOT / "scripts" / "kit_rules.py")
    gds = str(CASES / "m1_wide_pass.gds")
    good, bad = tmp_path / "good.spice", tmp_path / "bad.spice"
    good.write_text("* x\n.subckt M1_WIDE_PASS a b\n.ends\n")
    bad.write_text("* x\n.subckt column a b\n.ends\n")
    run = lambda n: subprocess.run([sys.executable, script, gds, "--netlist", str(n)],
                                   capture_output=True, text=True)
    assert run(good).returncode == 0
    assert run(bad).returncode == 2
    assert run(tmp_path / "missing.spice").returncode == 2
