"""Tests of the model bench's measurements (benches/model_bench.py) on the typed-out cases in
tests/cases/model_bench (made by tests/cases/model_bench/make_cases.py, whose header gives the
answers), of its reading of the model's output, of its writing-out of the SPICE levels, and of
the hand-written copy of the top level's lines that its block decks share."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model_bench")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench as B  # noqa: E402

ERRORS = (B.BenchError, B.M.MeasureError)


def wave(case, name, names):
    return B.wave(os.path.join(CASES, case), name, names)


def ctl(case):
    return B.ctl_figures(*wave(case, "model_ctl_wave.txt", B.CTL_VECTORS))


def sense(case):
    return B.sense_figures(*wave(case, "model_sense_wave.txt", B.SENSE_VECTORS))


def bitline(case):
    return B.bitline_figures(*wave(case, "model_bitline_wave.txt", B.BITLINE_VECTORS))


def vddp(case):
    return B.vddp_figures(*wave(case, "model_vddp_wave.txt", B.VDDP_VECTORS))


def ret(case):
    dc = B.load_table(os.path.join(CASES, case, "model_ret_dc.txt"), B.RET_DC_COLUMNS)
    return B.ret_figures(dc, *wave(case, "model_ret_tran.txt", B.RET_TRAN_VECTORS))


def read(case):
    return B.read_figures(*wave(case, "model_read_wave.txt", B.READ_VECTORS))


# ---- the control deck: CLK to SAE, to the word line, to STROBE

def test_ctl_known_answer():
    f = ctl("ctl_nominal")
    assert f["t_clk_sae_ns"] == pytest.approx(1.80, abs=1e-6)
    assert f["t_clk_wl_ns"] == pytest.approx(1.30, abs=1e-6)
    assert f["t_clk_strobe_ns"] == pytest.approx(0.95, abs=1e-6)


def test_ctl_follows_the_nets_not_their_order():
    f = ctl("ctl_swapped")
    assert f["t_clk_sae_ns"] == pytest.approx(1.30, abs=1e-6)
    assert f["t_clk_wl_ns"] == pytest.approx(1.80, abs=1e-6)


def test_ctl_missing_edge_fails():
    with pytest.raises(ERRORS):
        ctl("ctl_no_sae")


# ---- the sense deck: SAE to SO, SO to Q, STROBE to Q's first change, split at SAE

def test_sense_known_answer():
    f = sense("sense_nominal")
    assert f["t_sa_ns"] == pytest.approx(0.30, abs=1e-6)
    assert f["t_strobe_q_ns"] == pytest.approx(0.25, abs=1e-6)
    assert f["t_strobe_dip_ns"] == pytest.approx(0.40, abs=1e-6)
    assert f["split_col_mv"] == pytest.approx(250.0, abs=1e-3)
    assert (f["wl"], f["strobe"], f["sae"]) == pytest.approx((2.00, 1.70, 2.50), abs=1e-6)


def test_sense_latch_not_open_fails():
    with pytest.raises(B.BenchError, match="not open"):
        sense("sense_closed")


# ---- the bitline deck: c_bl from a known current, i_read from the two sources

def test_bitline_known_answer():
    f = bitline("bitline_nominal")
    assert f["c_bl_ff"] == pytest.approx(20.0, rel=1e-6)
    assert f["i_read_ua"] == pytest.approx(25.0, rel=1e-6)


def test_bitline_lost_cell_fails():
    with pytest.raises(B.BenchError, match="lost its 1"):
        bitline("bitline_flipped")


def test_bitline_wrong_sign_fails():
    with pytest.raises(B.BenchError, match="not a read of 1"):
        bitline("bitline_sign")


# ---- VDDP's ramp

def test_vddp_known_answer():
    assert vddp("vddp_nominal")["t_vddp_up_ns"] == pytest.approx(14.0, abs=1e-6)


def test_vddp_never_up_fails():
    with pytest.raises(ERRORS):
        vddp("vddp_short")


# ---- retention: the DC point and the currents

def test_ret_known_answer():
    f = ret("ret_nominal")
    assert f["v_ret_mv"] == pytest.approx(905.0, abs=1e-6)
    assert f["i_ret_gate_array_na"] == pytest.approx(5.0, rel=1e-6)
    assert f["i_ret_logic_na"] == pytest.approx(8.0, rel=1e-6)
    assert f["i_ret_na"] == pytest.approx(13.0, rel=1e-6)


@pytest.mark.parametrize("case, words", [("ret_twice", "changes sign 3 times"),
                                         ("ret_lost", "lost its state"),
                                         ("ret_awake", "did not reach retention")])
def test_ret_bad_cases_fail(case, words):
    with pytest.raises(B.BenchError, match=words):
        ret(case)


# ---- the transistor read: the later of the near and far column

def test_read_known_answer():
    f = read("read_nominal")
    assert f["t_transistor_ns"] == pytest.approx(2.45, abs=1e-6)
    assert f["tr_late_column"] == 0
    assert f["tr_clk_sae_ns"] == pytest.approx(1.85, abs=1e-6)
    assert f["tr_sa_ns"] == pytest.approx(0.30, abs=1e-6)
    assert f["tr_strobe_q_ns"] == pytest.approx(0.30, abs=1e-6)
    assert f["tr_clk_wl_ns"] == pytest.approx(1.35, abs=1e-6)
    assert f["tr_gls_before_so_ns"] == pytest.approx(1.20, abs=1e-6)
    assert f["tr_split_at_sae_mv"] == pytest.approx(200.0, abs=1e-3)


def test_read_later_column_in_the_other_order():
    f = read("read_swapped")
    assert f["t_transistor_ns"] == pytest.approx(2.45, abs=1e-6)
    assert f["tr_late_column"] == 15
    assert f["tr_sa_ns"] == pytest.approx(0.40, abs=1e-6)
    assert f["tr_strobe_q_ns"] == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("case", ["read_wrong", "read_not_ready"])
def test_read_bad_cases_fail(case):
    with pytest.raises(ERRORS):
        read(case)


# ---- tables that can't be read

@pytest.mark.parametrize("case", ["garbled", "short", "absent"])
def test_unreadable_table_fails(case):
    with pytest.raises(ERRORS):
        ctl(case)


def test_load_table_checks_its_columns():
    with pytest.raises(B.BenchError):
        B.load_table(os.path.join(CASES, "short", "model_ctl_wave.txt"), B.RET_DC_COLUMNS)
    with pytest.raises(B.BenchError):
        B.load_table(os.path.join(CASES, "absent", "model_ret_dc.txt"), B.RET_DC_COLUMNS)


# ---- the comparison and the model's output

def test_error_pct_is_absolute_and_relative_to_the_transistors():
    assert B.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert B.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert B.error_pct(4.0, 2.0) == pytest.approx(100.0)
    with pytest.raises(B.BenchError):
        B.error_pct(2.0, 0.0)
    with pytest.raises(B.BenchError):
        B.error_pct(float("nan"), 2.0)


MODEL_TEXT = """cupram model: t_acc 2.4284 ns = 1.8512 + 0.3592 + 0.2179
t_access_ns = 2.4280
split_at_sae_mv = 815.9530
split_need_mv = 90.0000
i_ret_na = 15.7414
t_wake_ns = 59.9000
model_rule_errors = 0
"""


def test_parse_model_reads_every_figure():
    f = B.parse_model(MODEL_TEXT)
    assert f == {"t_access_ns": 2.428, "split_at_sae_mv": 815.953, "split_need_mv": 90.0,
                 "i_ret_na": 15.7414, "t_wake_ns": 59.9, "model_rule_errors": 0.0}


@pytest.mark.parametrize("text, words", [
    (MODEL_TEXT.replace("t_wake_ns = 59.9000\n", ""), "no t_wake_ns"),
    (MODEL_TEXT.replace("= 2.4280", "= 2.42.80"), "not a number"),
    (MODEL_TEXT.replace("= 815.9530", "= nan"), "split_at_sae_mv"),
    (MODEL_TEXT + "t_access_ns = 2.5\n", "twice"),
    ("", "no t_access_ns")])
def test_parse_model_bad_output_fails(text, words):
    with pytest.raises(B.BenchError, match=words):
        B.parse_model(text)


# ---- the SPICE levels written out, and the block decks' copy of the top level's lines

def test_level_leaves_out_what_the_netlist_defines(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf A B\nR1 A B 1k\n.ends\n")
    (tmp_path / "drawn.spice").write_text(".subckt drawn A B\nR1 A B 2k\n.ends\n")
    (tmp_path / "top.spice").write_text('.include leaf.spice\n.include "drawn.spice"\n'
                                        '.subckt top A B\nX1 A B leaf\nX2 A B drawn\n.ends\n')
    text = B.level(str(tmp_path / "top.spice"), {"drawn"})
    assert ".subckt leaf A B" in text
    assert ".subckt drawn" not in text
    assert "left out: the netlist defines drawn" in text
    assert ".subckt top A B" in text


def test_level_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include nowhere.spice\n")
    with pytest.raises(B.BenchError, match="missing"):
        B.level(str(tmp_path / "top.spice"), set())


def instance_lines(path):
    """Device and instance lines with continuations joined, blanks squeezed."""
    text = open(path).read().replace("\n+", " ")
    return {" ".join(x.split()) for x in text.splitlines() if re.match(r"^\s*[XxCcRrMm]\w*\s", x)}


def test_front_is_the_top_levels_lines():
    """benches/model_front.spice copies the top level's lines by hand: each of its instances must be
    in spice/cupram.spice as it stands, but for the isolation NAND, whose ISO_N input the block
    decks tie to VDD (ISO_N is high in an access)."""
    top = instance_lines(os.path.join(ROOT, "spice", "cupram.spice"))
    front = instance_lines(os.path.join(ROOT, "benches", "model_front.spice"))
    tied = "XISOS STBS STROBE VDD VDD VSS sg13g2_nand2_2"
    assert tied in front and "XISOS STBS STROBE ISO_N VDD VSS sg13g2_nand2_2" in top
    assert front - {tied} <= top, sorted(front - {tied} - top)
    assert len(front) >= 30
