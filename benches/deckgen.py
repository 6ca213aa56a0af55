"""Pieces shared by the writers of the whole-macro decks (benches/gen_*.py): the pins' stimulus
through kit buffers, the macro instance with its loads, the storage nodes' starting state and
the breakpoints that cap the step where CLK runs.
The decks they write are generated files; this module is not used when a deck runs."""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INPUTS = ["CEN", "WEN"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]
PINS = INPUTS + ["CLK", "RST_N", "PD"]
EDGE = 0.1  # ns: ideal source edge into the kit buffer that drives each pin
PERIOD = 20.0
HIGH = 10.0


def seq_flops():
    """Instance names of the sequencer's kit flops, from build/seq.spice."""
    path = os.path.join(ROOT, "build", "seq.spice")
    names = []
    with open(path) as f:
        for line in f:
            tok = line.split()
            if tok and tok[0].upper().startswith("X") and tok[-1] == "sg13g2_dfrbpq_1":
                names.append(tok[0].lower())
    if not names:
        raise SystemExit("no sg13g2_dfrbpq_1 in build/seq.spice (run make seq)")
    return names


def storage_nodes():
    """Node pairs that hold state (VDDA cells, the sequencer's flops and the output latches on VDD, the
    data registers' latches on VDDP), started by .ic so that no latch starts at its metastable point."""
    nodes = []
    for c in range(16):
        for r in range(16):
            nodes.append((f"xdut.xarr.xcol{c}.q{r}", f"xdut.xarr.xcol{c}.qb{r}"))
    for x in seq_flops():  # slave (net5 / net2) and master (net6 / net4) of each flop
        nodes.append((f"xdut.xseq.{x}.net5", f"xdut.xseq.{x}.net2"))
        nodes.append((f"xdut.xseq.{x}.net6", f"xdut.xseq.{x}.net4"))
    for i in range(16):
        nodes.append((f"xdut.xol{i}.xlat.qint", f"xdut.xol{i}.xlat.qint_b"))
    for i in range(16):  # the data registers, latches of the same cell as the output latch
        nodes.append((f"xdut.xrd{i}.qint", f"xdut.xrd{i}.qint_b"))
    return nodes


def pin_events(ops, first_edge, n_edges, rst, pd, clk_edges=None):
    """Pin -> [(t ns, 0/1)]. ops: edge index -> ('w', a, d) | ('r', a) | ('n',) (CEN = 1).
    Inputs for edge k change 1 ns after CLK falls before it; A and D hold when idle.
    clk_edges: the edge indices at which CLK pulses (default all 0 .. n_edges - 1)."""
    edge = lambda k: first_edge + PERIOD * k  # noqa: E731
    ev = {p: [] for p in PINS}
    ev["RST_N"], ev["PD"] = list(rst), list(pd)
    ev["CLK"] = [(0, 0)]
    for k in (range(n_edges) if clk_edges is None else clk_edges):
        ev["CLK"] += [(edge(k), 1), (edge(k) + HIGH, 0)]
    state = {p: (1 if p in ("CEN", "WEN") else 0) for p in INPUTS}
    for k in range(n_edges):
        op = ops.get(k, ("n",))
        if op[0] in "wr":
            state["CEN"] = 0
            state["WEN"] = 0 if op[0] == "w" else 1
            for i in range(4):
                state[f"A{i}"] = (op[1] >> i) & 1
            if op[0] == "w":
                for i in range(16):
                    state[f"D{i}"] = (op[2] >> i) & 1
        else:
            state["CEN"] = 1
        t = 0 if k == 0 else edge(k) - PERIOD + HIGH + 1.0
        for p in INPUTS:
            ev[p].append((t, state[p]))
    return ev


def ns(t):
    """A time in ns as PWL text, exact to 1 ps at any length of run ('%g' keeps 6 digits)."""
    return f"{t:.3f}".rstrip("0").rstrip(".") + "n"


def pwl(ev, scale):
    pts, last = [], None
    for t, v in sorted(ev, key=lambda e: e[0]):
        if last is None:
            pts.append(f"0 {{{v}*{scale}}}")
        elif v != last:
            pts.append(f"{ns(t)} {{{last}*{scale}}}")
            pts.append(f"{ns(t + EDGE)} {{{v}*{scale}}}")
        last = v
    return " ".join(pts)


def header(title, lines):
    """Title, comment lines, stand-alone models, the macro and the whole-macro decks' one set of
    solver options (benches/macro_options.spice), for a deck typed out whole."""
    return [f"* cupram {title}"] + [f"* {x}" for x in lines] + [
        "* Pins are driven by kit buffers (sg13g2_buf_1, CLK sg13g2_buf_4) on their own supply",
        "* VDRV from ideal PWL sources with 0.1 ns edges; each Q is loaded with 10 fF; the macro's",
        "* VDD comes from VVDD alone.",
        "* Stand-alone models at typical (signoff replaces these lines and sets vdd with its corner's;",
        "* no .temp here: the corner's temperature is signoff's, and ngspice's default is 27 C):",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        ".include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".param vdd=1.2",
        ".include ../spice/cupram.spice",
        ".include macro_options.spice",
        "VVDD vdd 0 {vdd}",
        "VDRV vdrv 0 {vdd}",
    ]


def sources(phases):
    """phases: list of pin-event dicts; phase i is scaled by .param ph<i+1> (1 when active)."""
    L = [".param " + " ".join(f"ph{i + 1}={1 if i == 0 else 0}" for i in range(len(phases)))]
    for p in PINS:
        n = p.lower()
        prev = "0"
        for i, ev in enumerate(phases):
            node = f"{n}_s" if i == len(phases) - 1 else f"{n}_{i + 1}"
            L.append(f"V{p}{i + 1} {node} {prev} PWL({pwl(ev[p], f'ph{i + 1}*vdd')})")
            prev = node
        buf = "sg13g2_buf_4" if p == "CLK" else "sg13g2_buf_1"
        L.append(f"XDRV{p} {n} {n}_s vdrv 0 {buf}")
    for i in range(16):
        L.append(f"CQ{i} q{i} 0 10f")
    L.append("XDUT clk rst_n cen wen a0 a1 a2 a3 " + " ".join(f"d{i}" for i in range(16)) + " pd "
             + " ".join(f"q{i}" for i in range(16)) + " ready vdd 0 cupram")
    return L


def ics(nodes, ones=()):
    """.ic on one node of every storage pair, Q = 0 (Q = 1 for a pair whose first node is in
    ones): held during the operating point only and released at the first time point; the pair's
    other node follows through its inverter. Not .nodeset: the whole macro's operating point needs
    ngspice's gmin stepping, which drops nodesets and leaves the cells at their metastable point
    (Q = QB). One node a pair, not both: ngspice's operating point spends most of its time on the
    .ic nodes (each one's matrix row found by a search at every Newton iteration); with one node
    a pair the access deck's operating point at tt took 287 Newton iterations and 38 s in place of
    508 and 88 s, every storage node at the same state (Design failures, "CI over its 60
    minutes")."""
    ones = set(ones)
    L = ["* storage nodes start at Q = 0" + (" (the listed cells at Q = 1)" if ones else "")
         + ", held on one node of each pair during the operating point only (.ic)"]
    for a, _b in nodes:
        L.append(f".ic v({a})={{vdd}}" if a in ones else f".ic v({a})=0")
    return L


def word_cells(word):
    """The first storage node of each cell of a word (row), for ics(ones=...)."""
    return [f"xdut.xarr.xcol{c}.q{word}" for c in range(16)]


def step_marks(windows, every):
    """A source that does nothing but mark a breakpoint every `every` ns over each window
    [(start, stop)] (ns): ngspice keeps one step limit for a whole transient, so a deck that
    also settles for milliseconds sets a long limit and caps its steps this way where CLK runs.
    Without it, steps of microseconds across a clock phase stepped over events that no source
    edge marks (the sense amplifier's firing after its delay chain): at ff_hot the first read
    of the function bench returned 208 of 256 bits, and right with a 1 ns limit."""
    pts = []
    for a, b in windows:
        n = int(round((b - a) / every))
        pts += [a + every * i for i in range(n + 1)]
    pts = sorted(set(round(t, 3) for t in pts))
    body = " ".join(f"{ns(t)} 0" for t in pts)
    lines, cur = [], "VMARK mark 0 PWL("
    for tok in body.split(" "):
        if len(cur) > 90:
            lines.append(cur)
            cur = "+"
        cur += " " + tok if not cur.endswith("(") else tok
    lines.append(cur + ")")
    return ["* breakpoints that cap the step where CLK runs (see benches/deckgen.py step_marks)"] + lines
