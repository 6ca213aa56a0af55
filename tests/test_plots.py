"""Tests of the datasheet's plots (scripts/plots.py): the data that each plot draws, on the
synthetic sign-off out folder that tests/cases/plots/make_cases.py types out (its header gives
the known answers), and broken inputs, which must fail."""
import os
import shutil
import struct
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plots as P  # noqa: E402
import macro_sched as MS  # noqa: E402  (benches/, put on the path by plots)

CASES = os.path.join(ROOT, "tests", "cases", "plots")
RUN = os.path.join(CASES, "run")
SPEC = os.path.join(RUN, "spec")


@pytest.fixture(scope="module")
def conf():
    corners, rows = P.load_config()
    return corners, rows, P.read_values(RUN)


@pytest.fixture
def copy(tmp_path):
    """A copy of the good run folder that a test may break."""
    out = tmp_path / "run"
    shutil.copytree(RUN, out)
    return str(out)


def test_corner_temperature_and_condition():
    corners, _ = P.load_config()
    assert P.temperature("tt", corners) == 27
    assert P.temperature("ff_hot", corners) == 125
    assert P.temperature("tt temp=-40 vdd=1.08", corners) == -40
    assert P.temperature("ss_cold vdd=1.08 temp=125", corners) == 125
    assert P.temperature("fs_hot vdd=1.08, mean of 30 samples", corners) == 125
    assert P.parse_folder("ss_cold_temp_-40_vdd_1.08", corners) == ("ss_cold", {"temp": -40.0, "vdd": 1.08}, None)
    assert P.parse_folder("fs_hot_vdd_1.08_sample_12", corners) == ("fs_hot", {"vdd": 1.08}, 12)
    for bad in ("xx_cold temp=-40", "tt temp=cold"):
        with pytest.raises(P.PlotError):
            P.temperature(bad, corners)
    for bad in ("ss_cold_temp", "tt_temp_cold", "ss_warm_vdd_1.08"):
        with pytest.raises(P.PlotError):
            P.parse_folder(bad, corners)


def test_worst_of_six_reads_in_both_orders():
    names = [f"t_access_{r}_ns" for r in P.READS]
    rising = {n: [2.0 + 0.1 * i] for i, n in enumerate(names)}
    falling = {n: [3.0 - 0.1 * i] for i, n in enumerate(names)}
    assert P.worst_read(rising) == (P.READS[-1], pytest.approx(2.5))
    assert P.worst_read(falling) == (P.READS[0], pytest.approx(3.0))
    del falling[names[2]]
    with pytest.raises(P.PlotError):
        P.worst_read(falling)


def test_access_points(conf):
    corners, rows, values = conf
    pts = P.access_points(RUN, corners, rows, values)
    assert list(pts) == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert pts["ss_cold"] == [(-40.0, pytest.approx(3.0), "reset_1"), (125.0, pytest.approx(3.15), "wake_1")]
    assert pts["ff_hot"] == [(-40.0, pytest.approx(2.0), "reset_1"), (125.0, pytest.approx(2.15), "wake_1")]


def test_butterflies_at_the_worst_corner_and_sample(conf):
    corners, _, values = conf
    # fs_hot: 100 - 4 x 6 = 76 mV; ff_hot (the smallest mean) would be the worst at 2 sigma,
    # sf_cold at 8 sigma; for the hold margin ff_hot at 2 sigma and by its mean
    assert P.worst_corner(values, "rnm", corners) == ("fs_hot", pytest.approx(76.0), 2)
    assert P.worst_corner(values, "hnm", corners) == ("ss_cold", pytest.approx(140.0), 2)
    (rd, hd) = P.butterflies(RUN, corners, values)
    assert rd[1] == "fs_hot" and rd[4] == 2 and rd[5] == pytest.approx(95.0)  # sample 2 the worse
    assert hd[1] == "ss_cold" and hd[4] == 1 and hd[5] == pytest.approx(260.0)  # sample 1 the worse
    (qa, qba), (qb_q, qb_qb) = rd[6]
    assert list(qa) == pytest.approx([0.0, 0.2, 0.4, 0.6, 0.8, 1.0])
    assert list(qba) == pytest.approx([1.08, 0.98, 0.88, 0.78, 0.68, 0.58])
    assert list(qb_q) == pytest.approx([0.5, 0.51, 0.52, 0.53, 0.54, 0.55])


def test_retention_data(conf):
    corners, _, values = conf
    vret = P.retention_vdda(RUN, corners, values)
    assert vret["tt"] == [pytest.approx(900.0), pytest.approx(920.0)]
    assert vret["ss_cold"] == [pytest.approx(950.0), pytest.approx(970.0)]
    cur = P.retention_current(values, corners)
    assert cur == [("retention_current", "tt", 27.0, 18.0), ("retention_current_hot", "ff_hot", 125.0, 4755.0)]


def test_wake_up_window(conf):
    corners, _, values = conf
    assert P.wake_corner(values, corners) == ("ss_cold", 45.0)
    c, w, at = P.wakeup(RUN, corners, values)
    assert c == "ss_cold"
    assert at["start"] * 1e9 == pytest.approx(MS.P2_T0 + 182.5, abs=1e-3)
    assert (at["ready"] - at["pd"]) * 1e9 == pytest.approx(45.0, abs=1e-3)
    # the window's points and one beyond each end (the grid is 1 ns, PD's fall at 202.5 ns)
    assert w["t"][0] == pytest.approx(-20.5, abs=1e-3) and w["t"][-1] == pytest.approx(75.5, abs=1e-3)
    assert w["pd"][0] == pytest.approx(1.08) and w["ready"][-1] == pytest.approx(1.08)


def test_whole_script_writes_four_small_plots(tmp_path):
    assert P.main(["plots.py", RUN, "run X", str(tmp_path)]) == 0
    for name in ("access_corners.png", "butterfly_worst.png", "retention.png", "wakeup.png"):
        path = tmp_path / name
        assert path.stat().st_size < 100_000
        width, height = struct.unpack(">II", path.read_bytes()[16:24])
        assert 500 <= width <= 700 and 350 <= height <= 450


def put(src, dst):
    shutil.copy(os.path.join(CASES, "garbled", src), dst)


# case: (how the copy is broken, a phrase of the reason printed)
BREAKS = {
    "values_garbled": (lambda out: put("values.csv", os.path.join(out, "spec", "values.csv")), "is not a number"),
    "values_missing": (lambda out: os.remove(os.path.join(out, "spec", "values.csv")), "values.csv: missing"),
    "post_log_garbled": (lambda out: put("post.log", os.path.join(out, "spec", "access", "fs_hot_temp_125_vdd_1.08", "post.log")),
                         "unparsed line"),
    "access_run_missing": (lambda out: shutil.rmtree(os.path.join(out, "spec", "access", "tt_temp_125_vdd_1.08")),
                           "no access run at tt 125 C"),
    "butterfly_garbled": (lambda out: put("butterfly_a.txt", os.path.join(out, "spec", "read_margin", "fs_hot_vdd_1.08_sample_2", "butterfly_a.txt")),
                          "4 expected"),
    "butterfly_missing": (lambda out: os.remove(os.path.join(out, "spec", "hold_margin", "ss_cold_vdd_1.08_sample_1", "butterfly_b.txt")),
                          "butterfly_b.txt: missing"),
    "sample_missing": (lambda out: shutil.rmtree(os.path.join(out, "spec", "hold_margin", "tt_vdd_1.08_sample_2")),
                       "1 hold_margin sample folders at tt"),
    "vret_garbled": (lambda out: put("run.log", os.path.join(out, "spec", "hold_margin", "tt_vdd_1.08_sample_1", "run.log")),
                     "no vret_mv printed"),
    "mf_garbled": (lambda out: put("mf.txt", os.path.join(out, "spec", "macro_function", "ss_cold", "mf.txt")), "unreadable data"),
    "mf_missing": (lambda out: os.remove(os.path.join(out, "spec", "macro_function", "ss_cold", "mf.txt")), "missing"),
}


def edit_values(out, old, new):
    path = os.path.join(out, "spec", "values.csv")
    text = open(path).read()
    assert old in text
    open(path, "w").write(text.replace(old, new))


# case: (values.csv's text, what replaces it, a phrase of the reason printed)
EDITS = {
    # the post step and values.csv disagree: the folders are not of the run whose figures these are
    "access_mismatch": ("access_time,ss_cold temp=125 vdd=1.08,3.15,", "access_time,ss_cold temp=125 vdd=1.08,3.25,",
                        "not the same run"),
    "wake_mismatch": ("wake_up,ss_cold,45.0,", "wake_up,ss_cold,46.0,", "not the same run"),
    "row_missing": ("retention_current_hot,ff_hot,4755.0,nA,configured\n", "", "no figure of row retention_current_hot"),
    # a row measured at another corner than its name's (a `signoff sim --corner`, not a whole run)
    "not_whole_run": ('rnm_mean_tt,"tt vdd=1.08', 'rnm_mean_tt,"fs_hot vdd=1.08', "not a whole run"),
}


@pytest.mark.parametrize("case", sorted(BREAKS) + sorted(EDITS))
def test_broken_input_fails(copy, tmp_path, capsys, case):
    if case in BREAKS:
        BREAKS[case][0](copy)
        phrase = BREAKS[case][1]
    else:
        edit_values(copy, *EDITS[case][:2])
        phrase = EDITS[case][2]
    doc = tmp_path / "doc"
    assert P.main(["plots.py", copy, "run X", str(doc)]) == 1
    assert phrase in capsys.readouterr().err
    assert not doc.exists() or not any(doc.iterdir())  # nothing drawn from a part


def test_missing_out_folder_fails(tmp_path):
    assert P.main(["plots.py", str(tmp_path / "none"), "run X", str(tmp_path / "doc")]) == 1
