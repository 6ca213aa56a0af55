"""The sample file reader (sizing.sample.read_csv) refuses what it cannot use."""
import os

import numpy as np
import pytest

from sizing.sample import SampleError, read_csv

CASES = os.path.join(os.path.dirname(__file__), "cases", "sizing")


def test_good_file():
    recs = read_csv(os.path.join(CASES, "samples_good.csv"))
    assert len(recs) == 3
    assert recs[0]["set"] == "fit" and recs[0]["corner"] == "fs_hot"
    assert recs[0]["x"] == pytest.approx([0.15, 0.13, 0.4, 0.13, 0.26, 0.13])
    assert recs[0]["rnm"] == pytest.approx(168.15) and recs[0]["iread"] == pytest.approx(48.81)
    assert recs[2]["rnm"] is None and recs[2]["iread"] == pytest.approx(30.5)


@pytest.mark.parametrize("name, words", [
    ("no_such_samples.csv", "no sample file"),
    ("samples_empty.csv", "empty"),
    ("samples_garbled.csv", "not a number"),
    ("samples_header.csv", "not the sample format"),
])
def test_refused(name, words):
    with pytest.raises(SampleError, match=words):
        read_csv(os.path.join(CASES, name))
