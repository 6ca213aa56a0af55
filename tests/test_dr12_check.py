"""Tests of scripts/dr12_check.py on small flat netlists shaped like Magic's extraction of two
abutted columns (written here, in the test's own folder)."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = str(ROOT / "scripts" / "dr12_check.py")


def pair(din1="column_1/sense_amp_0/DIN", split_wl=False):
    """two columns' worth of the nets that the check counts"""
    lines = ["* two columns"]
    n = 0
    for c, din in ((0, "column_0/sense_amp_0/DIN"), (1, din1)):
        for _ in range(4):
            lines.append(f"X{n} a{n} {din} b{n} sub sg13_lv_nmos w=0.3u l=0.13u"); n += 1
        for _ in range(3):
            lines.append(f"X{n} column_{c}/sense_amp_0/SO g{n} VSS sub sg13_lv_nmos w=0.5u l=0.13u"); n += 1
        for r in range(16):
            wl = f"column_{c if split_wl else 1}/bitcell_{r}/WL"
            for _ in range(2):
                lines.append(f"X{n} q{n} {wl} bl{n} sub sg13_lv_nmos w=0.15u l=0.145u"); n += 1
        for pin, k in (("PRE_N", 3), ("WE", 2), ("WLOFF", 4), ("SAE", 4)):
            for _ in range(k):
                lines.append(f"X{n} d{n} column_1/{pin} s{n} sub sg13_lv_nmos w=0.3u l=0.13u"); n += 1
    return "\n".join(lines) + "\n"


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_apart_and_joined_passes(tmp_path):
    p = tmp_path / "good.spice"
    p.write_text(pair())
    r = run(p)
    assert r.returncode == 0, r.stdout
    assert "COLUMN_0/SENSE_AMP_0/DIN: 4 gates" in r.stdout


def test_shorted_din_fails(tmp_path):
    p = tmp_path / "short.spice"
    p.write_text(pair(din1="column_0/sense_amp_0/DIN"))
    r = run(p)
    assert r.returncode == 1
    assert "DIN is not one net a column" in r.stdout


def test_split_word_lines_fail(tmp_path):
    p = tmp_path / "split.spice"
    p.write_text(pair(split_wl=True))
    assert run(p).returncode == 1


def test_missing_or_empty_netlist_fails(tmp_path):
    assert run(tmp_path / "none.spice").returncode != 0
    e = tmp_path / "empty.spice"
    e.write_text("* nothing\n")
    assert run(e).returncode != 0
