"""The whole-macro decks and their generated stimulus files agree with the schedules.

benches/gen_stim.py is the one writer of the stimulus files; the decks that include them are
hand-written, so their stop and measure times are checked here against the schedules.
Needs build/seq.spice (make seq): the storage nodes' list reads the sequencer's flops."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_dr  # noqa: E402
import macro_sched as S  # noqa: E402
import gen_access  # noqa: E402


def deck(name):
    with open(os.path.join(ROOT, "benches", name)) as f:
        return f.read()


def tran_stop(text):
    m = re.search(r"^tran\s+\S+\s+(\S+)n\b", text, re.M)
    assert m, "no tran line"
    return float(m.group(1))


def test_committed_stimulus_files_are_the_writers_output():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_stim.py"), "--check"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_function_deck_times_match_the_schedule():
    text = deck("macro_function.sp")
    assert abs(tran_stop(text) - S.STOP) < 1e-6
    ats = [float(x) for x in re.findall(r"at=(\S+)n", text)]
    assert sorted(set(ats)) == sorted({S.P1_STOP + 0.9 * S.SETTLE, S.P2_T0})
    assert ".include macro_function_stim.spice" in text


def test_design_review_decks_stop_where_their_schedules_do():
    for name, (_text, stop) in gen_dr.stims().items():
        text = deck(f"{name}.sp")
        assert abs(tran_stop(text) - stop) < 1e-6, name
        assert f".include {name}_stim.spice" in text


def test_access_deck_stops_at_its_schedule():
    assert abs(tran_stop(deck("access.sp")) - gen_access.STOP) < 1e-6


def test_every_whole_macro_deck_takes_the_one_set_of_options():
    for name in ["macro_function.sp", "access.sp", "entry_edge.sp", "reset_write.sp",
                 "reset_admit.sp", "power.sp", "power_split.sp"]:
        text = deck(name)
        assert ".include macro_options.spice" in text, name
        # a deck's own option line may only loosen the truncation test, after the one set
        for m in re.finditer(r"^\.option.*$", text, re.M | re.I):
            assert m.group(0) == ".option trtol=20", name
            assert m.start() > text.index(".include macro_options.spice"), name
    # the access deck's figures are times: it keeps the default truncation test
    assert not re.search(r"^\.option", deck("access.sp"), re.M | re.I)
