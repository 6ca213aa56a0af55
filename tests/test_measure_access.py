"""Tests of the access bench's post step (benches/measure_access.py) on typed-out cases in
tests/cases/access (made by tests/cases/access/make_cases.py, whose header gives the answers)
with its two-read schedule."""
import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "access")
sys.path.insert(0, CASES)
import make_cases as C  # noqa: E402

spec = importlib.util.spec_from_file_location("measure_access", os.path.join(ROOT, "benches", "measure_access.py"))
ma = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ma)


def run(case):
    t, w = ma.read_wave(os.path.join(CASES, case, "access_wave.txt"))
    return ma.figures(t, w, reads=C.READS, droop_edges=(1, 2), writes=C.WRITES, races=C.RACES)


def test_nominal_known_answers():
    f = run("nominal")
    assert f["t_access_a_1_ns"] == pytest.approx(3.5, abs=1e-6)
    assert f["t_access_b_0_ns"] == pytest.approx(4.0, abs=1e-6)
    assert f["t_access_ns"] == pytest.approx(4.0, abs=1e-6)
    # output hold: Q0 starts its 0.5 ns rise at 32.75 ns (10 % of 1.2 V at 32.80), Q15 its fall at
    # 53.25 ns in read b (53.30): 2.8 and 3.3 ns, the smaller the hold
    assert f["t_qhold_a_1_ns"] == pytest.approx(2.8, abs=1e-6)
    assert f["t_qhold_b_0_ns"] == pytest.approx(3.3, abs=1e-6)
    assert f["t_qhold_ns"] == pytest.approx(2.8, abs=1e-6)
    assert f["split_a_1_mv"] == pytest.approx(200.0, abs=1e-3)
    assert f["split_b_0_mv"] == pytest.approx(150.0, abs=1e-3)
    assert f["split_mv"] == pytest.approx(150.0, abs=1e-3)
    assert f["t_need_to_sae_a_1_ns"] == pytest.approx(0.55, abs=1e-6)
    assert f["t_need_to_sae_b_0_ns"] == pytest.approx(0.6, abs=1e-6)
    assert f["t_need_to_sae_ns"] == pytest.approx(0.55, abs=1e-6)
    assert f["wlen_to_wl_ns"] == pytest.approx(0.75, abs=1e-6)
    assert f["clk_to_sae_ns"] == pytest.approx(3.0, abs=1e-6)
    assert f["wl_pulses_max"] == 1
    assert f["so_at_strobe_ok"] == 2
    assert f["read_bits_correct"] == 32
    assert f["vddp_droop_mv"] == pytest.approx(40.0, abs=1e-3)
    assert f["t_we_wl_to_pre_wa_ns"] == pytest.approx(0.3, abs=1e-6)
    assert f["t_we_wl_to_pre_wb_ns"] == pytest.approx(0.2, abs=1e-6)
    assert f["t_we_wl_to_pre_ns"] == pytest.approx(0.2, abs=1e-6)


def test_worst_in_the_other_order():
    f = run("swapped")
    assert f["t_access_a_1_ns"] == pytest.approx(4.0, abs=1e-6)
    assert f["t_access_b_0_ns"] == pytest.approx(3.5, abs=1e-6)
    assert f["t_access_ns"] == pytest.approx(4.0, abs=1e-6)
    assert f["t_qhold_a_1_ns"] == pytest.approx(3.3, abs=1e-6)
    assert f["t_qhold_b_0_ns"] == pytest.approx(2.8, abs=1e-6)
    assert f["t_qhold_ns"] == pytest.approx(2.8, abs=1e-6)
    assert f["split_mv"] == pytest.approx(150.0, abs=1e-3)
    assert f["split_a_1_mv"] == pytest.approx(150.0, abs=1e-3)
    assert f["t_need_to_sae_ns"] == pytest.approx(0.55, abs=1e-6)
    assert f["t_need_to_sae_b_0_ns"] == pytest.approx(0.55, abs=1e-6)
    assert f["wlen_to_wl_a_1_ns"] == pytest.approx(0.75, abs=1e-6)
    assert f["wlen_to_wl_ns"] == pytest.approx(0.75, abs=1e-6)
    assert f["clk_to_sae_ns"] == pytest.approx(3.0, abs=1e-6)


def test_write_gap_worst_in_the_other_order():
    f = run("swapped")
    assert f["t_we_wl_to_pre_wa_ns"] == pytest.approx(0.2, abs=1e-6)
    assert f["t_we_wl_to_pre_wb_ns"] == pytest.approx(0.3, abs=1e-6)
    assert f["t_we_wl_to_pre_ns"] == pytest.approx(0.2, abs=1e-6)


def test_precharge_before_the_word_line_falls_is_negative():
    assert run("pre_early")["t_we_wl_to_pre_ns"] == pytest.approx(-0.2, abs=1e-6)


@pytest.mark.parametrize("case, r1, r3", [("nominal", 0.5, 0.25), ("swapped", 0.25, 0.5)])
def test_strobe_race_known_answer_and_worst_in_both_orders(case, r1, r3):
    f = run(case)
    assert f["t_rd_to_open_r1_ns"] == pytest.approx(r1, abs=1e-6)
    assert f["t_rd_to_open_r3_ns"] == pytest.approx(r3, abs=1e-6)
    assert f["t_rd_to_open_ns"] == pytest.approx(0.25, abs=1e-6)


def test_rd_falling_after_open_rises_is_negative():
    assert run("rd_late")["t_rd_to_open_ns"] == pytest.approx(-0.25, abs=1e-6)


def test_race_edges_of_the_bench_schedule():
    # the access bench's read-to-write edges: each of its two writes follows a read (edges 4, 6)
    assert ma.race_edges(ma.S.READS, ma.S.WRITES) == [("w15_0", 4), ("w0_1", 6)]
    assert ma.race_edges(C.READS, C.WRITES) == [("wb", 3)]


def test_no_read_to_write_edge_fails():
    t, w = ma.read_wave(os.path.join(CASES, "nominal", "access_wave.txt"))
    with pytest.raises(ma.MeasureError):
        ma.figures(t, w, reads=C.READS, droop_edges=(1, 2), writes=C.WRITES, races=[])


def test_a_second_word_line_pulse_counts():
    assert run("double_pulse")["wl_pulses_max"] == 2


def test_so_lost_before_strobe_falls():
    assert run("so_early")["so_at_strobe_ok"] == 1


@pytest.mark.parametrize("case", ["wrong_value", "ready_low", "garbled", "short", "absent",
                                  "pre_stuck", "rd_stuck"])
def test_bad_input_fails(case):
    with pytest.raises(ma.MeasureError):
        run(case)


def test_main_fails_on_a_bad_table(capsys):
    assert ma.main(["x", os.path.join(CASES, "garbled")]) == 1
    assert ma.main(["x", os.path.join(CASES, "absent")]) == 1


def test_output_hold_with_no_q_moving_fails():
    t, w = ma.read_wave(os.path.join(CASES, "nominal", "access_wave.txt"))
    still = {k: (v * 0 + 1.2 if k.startswith("q") else v) for k, v in w.items()}
    with pytest.raises(ma.MeasureError):
        ma.q_first_change(t, still, 30e-9, 41e-9, 0.12)
    # a move of 0.12 V is found in the read at 30 ns: Q0 starts its rise at 32.75 ns
    assert ma.q_first_change(t, w, 30e-9, 41e-9, 0.12) == pytest.approx(32.8e-9, abs=1e-15)
