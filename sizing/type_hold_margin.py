"""Types out benches/hold_margin.sp (a regular netlist: 512 nodesets of a checkerboard).

    python3 -m sizing.type_hold_margin        (from the project's root)
"""
import os

HEAD = """\
* cupram hold margin at the DC retention voltage
* Typed out by sizing/type_hold_margin.py (do not edit by hand).
* 1. The power gate in retention (SLEEP_P = SLEEP_T = SLEEP_A = 1 from VDD, VDDP floating) feeds
*    the array (spice/array.spice: 256 cells, precharge, write drivers and sense amplifiers) with
*    every word line low, WLOFF high from VDD, PRE_N at VDDP (precharge off), WE, SAE and data
*    low. The cells hold a checkerboard (nodesets below: row r, column c holds Q = 1 when r + c is
*    even). VDDA's DC retention point is reached by continuation, one DC sweep of TS in steps of
*    0.02, each point starting from the last (261 points). For TS from -3 to -1 VDD ramps from 0
*    to its value, piecewise linear in TS: 10 steps to 9 % of it, 65 steps to 33 %, 25 steps to
*    the top (10.8, 4.0 and 31 mV a step at 1.08 V). The fine part is where VDDP, floating, first
*    lifts the sense amplifiers' latches and the bitlines on them (about 0.2 V): with 50 linear
*    steps of 21.6 mV, two sf_cold samples failed the Newton step at VDD = 0.216 V, where a
*    latch's node moved 4 V a volt of VDD, and the fallback (gmin and source stepping, then a
*    transient operating point) stopped with "timestep too small". The first point, every node
*    at 0 V, needs at most a brief dynamic gmin stepping (at sf_cold and ss_cold the operating
*    point of the full-supply array stalled there). An earlier form of this sweep ramped VDD as
*    the square of TS over 250 steps and released the cells over 100 (461 points in all, 1396
*    Newton iterations against 912 on sf_cold's third sample); on samples 1 to 6 at sf_cold and
*    at ss_cold the two forms gave vret_mv within 0.006 mV and hnm_mv within 0.071 mV
*    (Design failures, "CI over its 60 minutes").
*    For TS from -1 to -0.5 the header is on (VDDA at VDD) and each storage node is pulled to its
*    written value through a conductance (10 mS at TS = -1) falling to 0 (BF sources below;
*    nodesets alone are lost where the first operating point needs gmin stepping, as at ss_cold,
*    and leave cells at their metastable point, which pulls VDDA down by hundreds of mV); for TS
*    from -0.5 to 0 the array header's gate SLEEP_A goes to VDD (clamped there from TS = 0).
*    VDDA at TS = 0.04 is the DC retention point, printed as vret_mv. Every cell of the array
*    must hold a state from TS = -1 to the end (|Q - QB| above half of VDDA); otherwise no
*    butterfly is written and the post step fails.
* 2. The cell under test XDUT (WL off, bitlines at its supply) is supplied by EVCA, a copy of
*    VDDA that draws nothing from it, and its hold butterfly is swept from the one instance in
*    the same DC sweep, so no point starts from scratch (a second sweep's first operating point
*    of the whole array stalled in gmin stepping for over ten minutes on some samples): Q is held
*    at 0 through 1 ohm (BFQ) until TS = 0.1, then forced from 0 to VCA over TS 0.1 to 1.1
*    (curve A, 51 points); over TS 1.1 to 1.2 the force moves from Q to QB (held at 0, the state
*    the cell holds there); QB is forced from 0 to VCA over TS 1.2 to 2.2 (curve B). Steps are
*    VCA / 50 (about 19 mV; the post step's monotone cubics lose under 1 mV at 20 mV). The post
*    step (sizing.butterfly) prints hnm_mv. A run is one mismatch sample: array, power gate and
*    cell under test each carry their own draw.
* The rows run this bench at 1.08 V at every corner: the lowest supply, where VDDA's retention
* point is lowest (VDDA sits a diode drop below VDD). The function and power benches at tt run at
* the corner's 1.2 V: without mismatch at tt this deck gives 1031.8 mV at 1.2 V and 922.5 mV at
* 1.08 V (1060.6 and 958.5 mV without its rshunt; the power bench at 1.2 V: 1060.6 mV), so the
* hold margin is judged about 100 mV below the whole macro's retention VDDA at typical.
.include ../build/xschem/bitcell.spice
.include ../build/xschem/power_gate.spice
.include ../spice/array.spice
* KLU: with Sparse, one mismatch sample (tt, seed 15) stalled in this sweep for over 15 minutes;
* KLU ran it in 34 s, and gave the same vret_mv and hnm_mv as Sparse on seed 1. rshunt (1 pA/V
* from every node to ground): KLU alone spent 30 min on the first point of ss_cold's seed 1
* (gmin and source stepping failed, singular matrix at a PSP gate node); with rshunt it ran in
* 18 s and gave the same vret_mv and hnm_mv to 1 uV. At tt (seed 1) the shunts' leakage lowers
* vret_mv by 25 mV (947.9 to 922.6) and hnm_mv by 9.5 mV: the harder case for the hold margin;
* 1e13 and 1e14 ohm left ss_cold's first point in gmin stepping (Design failures)
.option klu rshunt=1e12

@RAMP@
XPG VDD VDD VDD SA VDDP VDDA power_gate
VTS TS 0 -2
BSA SA 0 V = min(max(2 * v(ts) + 1, 0), 1) * v(vdd)
XARR 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDP
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 VDDA VDDP 0 array
"""

MID = """
XDUT VCA VCA 0 VCA 0 Q QB bitcell
EVCA VCA 0 VDDA 0 1
BFQ Q 0 I = max(0, min(1, (1.2 - v(ts)) / 0.1)) * (v(q) - min(max(v(ts) - 0.1, 0), 1) * v(vca))
BFQB QB 0 I = max(0, min(1, (v(ts) - 1.1) / 0.1)) * (v(qb) - min(max(v(ts) - 1.2, 0), 1) * v(vca))

.control
set num_threads=1
"""

# the sweep: TS from T0 to T1 in steps of STEP; point i is TS = T0 + STEP i
T0, T1, STEP = -3.0, 2.2, 0.02


def at(ts):
    """The sweep's point index at TS = ts."""
    return round((ts - T0) / STEP)


POINTS = at(T1) + 1
# i = at(-1): full supply, cells released from there; at(0.04): the retention point; curve A is
# at(0.1) to at(1.1), curve B at(1.2) to at(2.2) (each written with its own slice as the scale:
# wrdata runs to the plot scale's length)
TAIL = f"""\
save v(q) v(qb)
dc VTS {T0} {T1} {STEP}
if length(v(vdda)) ne {POINTS}
  echo hold_margin: the sweep did not reach its end
  quit 1
end
let vret = v(vdda)[{at(0.04)}]
let vret_mv = 1000 * vret
print vret_mv
let held = 1
"""

BUTTERFLY = f"""\
if held = 1
  let qa = v(q)[{at(0.1)},{at(1.1)}]
  let qba = v(qb)[{at(0.1)},{at(1.1)}]
  setscale qa
  wrdata butterfly_a.txt qa qba
  let qb2 = v(q)[{at(1.2)},{at(2.2)}]
  let qbb = v(qb)[{at(1.2)},{at(2.2)}]
  setscale qb2
  wrdata butterfly_b.txt qb2 qbb
else
  echo hold_margin: a cell of the array lost its state at the retention point
end
.endc
.end
"""


# the ramp of VDD from TS = T0 to TS = -1: (fraction of the TS span, fraction of VDD) corners of a
# piecewise-linear curve, 10, 65 and 25 steps of 0.02 (fine where the latches first lift)
RAMP = ((0.0, 0.0), (0.1, 0.09), (0.75, 0.33), (1.0, 1.0))


def ramp():
    """VDD from 0 at TS = T0 to its value at TS = -1, piecewise linear through RAMP's corners."""
    u = f"min(max((v(ts) - ({T0})) / {-1 - T0}, 0), 1)"
    args = ", ".join(f"{x}, {y}" for x, y in RAMP)
    return f"BVDD VDD 0 V = {{vdd}} * pwl({u}, {args})"


def cells():
    return [(f"xarr.xcol{c}.q{r}", f"xarr.xcol{c}.qb{r}") for c in range(16) for r in range(16)]


def saves():
    nodes = ["v(vdda)"] + [f"v({q}) v({qb})" for q, qb in cells()]
    return "".join("save " + " ".join(nodes[i:i + 16]) + "\n" for i in range(0, len(nodes), 16))


def checks():
    lo, hi = at(-1), at(T1)
    return "".join(f"let held = held * (vecmin(abs(v({q})[{lo},{hi}] - v({qb})[{lo},{hi}])) gt 0.5 * vret)\n"
                   for q, qb in cells())


def nodesets():
    lines = []
    for c in range(16):
        items = []
        for r in range(16):
            one = (r + c) % 2 == 0
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            items.append(f"v(xarr.xcol{c}.q{r})={q} v(xarr.xcol{c}.qb{r})={qb}")
        lines.append(".nodeset " + " ".join(items[:8]))
        lines.append(".nodeset " + " ".join(items[8:]))
    return "\n".join(lines) + "\n"


def forces():
    """The written states forced for TS < -0.5: I = g (V - V_written), g = 10 mS up to TS = -1, falling to 0 at TS = -0.5."""
    lines = []
    for c in range(16):
        for r in range(16):
            one = (r + c) % 2 == 0
            for node, high in ((f"q{r}", one), (f"qb{r}", not one)):
                n = f"xarr.xcol{c}.{node}"
                to = f"v({n}) - v(vdda)" if high else f"v({n})"
                lines.append(f"BF{c}_{node} {n} 0 I = min(max(-2 * v(ts) - 1, 0), 1) * 1e-2 * ({to})")
    return "\n".join(lines) + "\n"


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "benches", "hold_margin.sp"), "w") as fh:
        fh.write(HEAD.replace("@RAMP@", ramp()) + nodesets() + forces() + MID + saves() + TAIL + checks()
                 + BUTTERFLY)


if __name__ == "__main__":
    main()
