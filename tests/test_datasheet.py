"""Tests of the datasheet's row tables (scripts/datasheet.py) on the cases that
tests/cases/datasheet/make_cases.py types out (its header gives the figures)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet as D  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def test_known_figures_and_mean_minus_4_sigma():
    body = D.table(D.read_values(os.path.join(CASES, "good.csv")), "run X")
    line = [ln for ln in body.splitlines() if ln.startswith("| access_time |")][0]
    assert "at most 4" in line and "3.224 (ss_cold vdd=1.08 temp=125)" in line and "1.983" in line
    assert "| rnm | tt | 150 | 10 | 110 | 30 |" in body
    assert "| rnm | ss_cold | not measured |" in body
    assert "Figures of run X" in body


@pytest.mark.parametrize("case", ["garbled.csv", "unknown.csv", "header.csv", "absent.csv"])
def test_bad_input_fails(case):
    with pytest.raises(D.DatasheetError):
        D.table(D.read_values(os.path.join(CASES, case)), "run X")


def test_document_without_markers_fails():
    with pytest.raises(D.DatasheetError):
        D.splice("no markers here\n", "rows\n", "doc")
    text = f"a\n{D.BEGIN}\nold\n{D.END}\nb\n"
    assert D.splice(text, "new\n", "doc") == f"a\n{D.BEGIN}\nnew\n{D.END}\nb\n"
