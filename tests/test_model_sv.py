"""Tests of the real-number model's access bench (model/cupram.sv, model/tb_access.sv, Icarus):
figures with a known answer from the model's equations, the sense check and the wake check both
ways, and garbled or out-of-range figures, which must stop the run."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/cupram_seq.sv", "model/cupram.sv", "model/tb_access.sv"]
# a full set of figures, each unlike the model's defaults
BASE = {"T_CLK_SAE_NS": 1.9, "T_SA_NS": 0.3, "T_STROBE_Q_NS": 0.45, "T_QHOLD_NS": 1.0,
        "T_CLK_WL_NS": 1.4, "I_READ_UA": 20.0, "C_BL_FF": 20.0, "SPLIT_NEED_MV": 90.0,
        "T_VDDP_UP_NS": 20.0, "I_RET_NA": 33.3, "T_SETUP_NS": 0.2, "T_HOLD_NS": 0.1}


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not installed")
    out = str(tmp_path_factory.mktemp("model") / "tb_access.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", out] + SOURCES, cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out


def run(vvp, **change):
    args = dict(BASE)
    args.update(change)
    return subprocess.run(["vvp", "-n", vvp] + [f"+{k}={v}" for k, v in args.items()],
                          capture_output=True, text=True, timeout=60)


def figures(vvp, **change):
    r = run(vvp, **change)
    assert r.returncode == 0, r.stdout + r.stderr
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", r.stdout, re.M)}


def test_access_time_is_the_three_stages(vvp):
    assert figures(vvp)["t_access_ns"] == pytest.approx(1.9 + 0.3 + 0.45, abs=1e-3)
    # each stage counted once: a different split of a different total
    f = figures(vvp, T_CLK_SAE_NS=1.2, T_SA_NS=0.2, T_STROBE_Q_NS=1.1, T_CLK_WL_NS=0.9)
    assert f["t_access_ns"] == pytest.approx(2.5, abs=1e-3)


def test_split_at_sae(vvp):
    f = figures(vvp)
    assert f["split_at_sae_mv"] == pytest.approx(20.0 * (1.9 - 1.4) / 20.0 * 1e3, abs=0.01)
    assert f["split_need_mv"] == pytest.approx(90.0)
    assert f["model_rule_errors"] == 0
    assert figures(vvp, C_BL_FF=40.0)["split_at_sae_mv"] == pytest.approx(250.0, abs=0.01)


def test_sae_early_is_reported_and_enters_no_delay(vvp):
    # 20 uA x 0.05 ns / 20 fF = 50 mV, under the 90 mV needed: both reads break the rule
    f = figures(vvp, T_CLK_WL_NS=1.85)
    assert f["split_at_sae_mv"] == pytest.approx(50.0, abs=0.01)
    assert f["model_rule_errors"] == 2
    assert f["t_access_ns"] == pytest.approx(2.65, abs=1e-3)
    # SAE before the word line: a negative split, reported
    f = figures(vvp, T_CLK_WL_NS=2.4)
    assert f["split_at_sae_mv"] < 0 and f["model_rule_errors"] == 2


def test_retention_current(vvp):
    assert figures(vvp)["i_ret_na"] == pytest.approx(33.3, abs=1e-3)
    assert figures(vvp, I_RET_NA=150.0)["i_ret_na"] == pytest.approx(150.0, abs=1e-3)


def test_wake_up_and_its_check(vvp):
    # PD falls 0.1 ns after an edge: the synchroniser sees it two and three edges later, and
    # READY rises at the edge after that, 3 x 20 ns - 0.1 ns after PD fell
    assert figures(vvp)["t_wake_ns"] == pytest.approx(59.9, abs=1e-3)
    assert figures(vvp, T_VDDP_UP_NS=59.8)["model_rule_errors"] == 0
    f = figures(vvp, T_VDDP_UP_NS=60.0)  # VDDP up after WLOFF and ISO_N release: two rules
    assert f["model_rule_errors"] == 2


@pytest.mark.parametrize("arg", ["T_SA_NS=abc", "T_SA_NS=0.3x", "C_BL_FF=", "I_READ_UA=nan",
                                 "C_BL_FF=0", "I_READ_UA=-5", "SPLIT_NEED_MV=0", "T_HOLD_NS=-0.1"])
def test_garbled_or_out_of_range_figure_fails(vvp, arg):
    name, value = arg.split("=")
    r = run(vvp, **{name: value})
    assert r.returncode != 0
    assert "t_access_ns" not in r.stdout
