"""Tests of the whole-macro decks and their stimulus files (benches/gen_stim.py): the storage
pairs are held by .ic (a nodeset is lost in gmin stepping, and a deck without a start state
leaves every cell metastable), and the windows and edges are where the bench says."""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import deckgen as G  # noqa: E402
import gen_power  # noqa: E402


def deck(name):
    with open(os.path.join(BENCHES, f"{name}.sp")) as f:
        return f.read()


def test_power_windows():
    text = deck("power")
    a0, a1, r0, stop = gen_power.windows()
    assert f"from={a0:g}n to={a1:g}n" in text and f"from={r0:g}n to={stop:g}n" in text
    # 16 whole cycles of 20 ns, from 0.5 ns before the first access edge (edge 5 at 110 ns);
    # one transient to 560 ns + 500 us, retention averaged over its last 50 us
    assert "meas tran iact avg vvdd#branch from=109.5n to=429.5n" in text
    assert re.search(r"^tran 1n 500560n 0 5u$", text, re.M)
    assert "meas tran iret avg vvdd#branch from=450560n to=500560n" in text
    assert "meas tran va find v(xdut.vdda) at=450560n" in text


def stim(name):
    with open(os.path.join(BENCHES, f"{name}_stim.spice")) as f:
        return f.read()


def test_storage_held_by_ic_not_nodeset():
    pairs = G.storage_nodes()
    for name in ("power", "entry_edge", "reset_write", "reset_admit", "access", "macro_function"):
        text = stim(name)
        assert ".nodeset" not in text, name
        for a, b in pairs:
            # one node a pair is held; the other follows through its inverter
            assert re.search(rf"^\.ic v\({re.escape(a)}\)=\S+$", text, re.M), (name, a)
            assert f"v({b})=" not in text, (name, b)


def pwl_breaks(text, source):
    line = next(x for x in text.splitlines() if x.startswith(source + " "))
    return [float(t) for t in re.findall(r"\s([0-9.]+)n\s", line)]


def test_reset_admit_inputs_clear_with_rst_n():
    text = stim("reset_admit")
    # RST_N falls 5 ns before the edge at 150 ns, and CEN and D (0xFFFF before) fall at that
    # instant; WEN and A are 0 from the write of word 0 before
    assert 145.0 in pwl_breaks(text, "VRST_N1")
    for src in ["VCEN1"] + [f"VD{i}1" for i in range(16)]:
        assert 145.0 in pwl_breaks(text, src), src
    for src in ("VWEN1", "VA01"):
        assert 145.0 not in pwl_breaks(text, src), src
    assert "* expect: 230 249.5 0 65535" in text


def test_reset_write_cuts_a_write_edge():
    text = stim("reset_write")
    assert 130.5 in pwl_breaks(text, "VRST_N1")   # 0.5 ns after the write edge at 130 ns
    assert len(re.findall(r"^\* expect:", text, re.M)) == 16


def test_split_deck_is_the_generators_output():
    import gen_power_split
    with open(os.path.join(BENCHES, "cupram_split.spice")) as f:
        assert gen_power_split.split_netlist() == f.read()
    assert gen_power_split.deck() == deck("power_split")


def test_split_deck_windows_and_blocks():
    import gen_power_split
    text = deck("power_split")
    # the power bench's active window: 16 whole cycles from 0.5 ns before edge 5 (110 ns)
    assert "meas tran m_vdd avg vvdd#branch from=109.5n to=429.5n" in text
    net = gen_power_split.split_netlist()
    # every block's supply goes through its own 1 mohm resistor, and nothing else is renamed
    for _, v, a, b in gen_power_split.SOURCES:
        assert re.search(rf"^R{v} {a} {b} 1m$", net, re.M), v
    assert re.search(r"^XSA BL BLB SAE SO VDDP_SA VSS sense_amp$", net, re.M)
    assert re.search(r"^XOL15 SO15 GLS ISO_N RST_N Q15 VDD_OUTL VSS out_latch$", net, re.M)


def test_access_stimulus_is_the_generators_output():
    import gen_access
    with open(os.path.join(BENCHES, "access_stim.spice")) as f:
        assert gen_access.stimulus() == f.read()
