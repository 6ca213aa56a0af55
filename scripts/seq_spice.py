#!/usr/bin/env python3
"""Write the synthesised sequencer as a SPICE subcircuit of kit cells in their SPICE port order.

usage: seq_spice.py YOSYS_NETLIST KIT_STDCELL_SPICE OUT_SPICE

YOSYS_NETLIST is Yosys' gate-level Verilog (write_verilog -noattr): its named connections say
which net is on which cell pin. (Yosys' write_spice lists each cell's nets in an order of its
own, which is not the kit's, so it cannot be used as it stands.) KIT_STDCELL_SPICE gives each
cell's .subckt port order; VDD and VSS of every cell go to the subcircuit's VDD and VSS ports,
which are appended after the module's own ports. Anything this script does not understand
(an assign, a constant, a cell the kit does not have, a pin left out) is an error.
"""
import re
import sys


def kit_ports(path):
    """Map cell name -> list of SPICE ports, from the kit's .subckt lines."""
    ports = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)", line, re.I)
            if m:
                ports[m.group(1)] = m.group(2).split()
    if not ports:
        raise SystemExit(f"seq_spice: no .subckt in {path}")
    return ports


def net_name(expr):
    """Verilog net expression -> SPICE node name (state[0] -> state_0)."""
    expr = expr.strip()
    if re.search(r"\d+'[bhd]", expr):
        raise SystemExit(f"seq_spice: constant {expr!r} in the netlist (expected tie cells)")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*(\s*\[\d+\])?", expr):
        raise SystemExit(f"seq_spice: cannot read net {expr!r}")
    return re.sub(r"\s*\[(\d+)\]", r"_\1", expr).replace("$", "_")


def parse_verilog(text):
    """Return (module name, port list, [(cell type, instance, {pin: net})])."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    mods = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(mods) != 1:
        raise SystemExit(f"seq_spice: expected one module, found {len(mods)}")
    name, portlist, body = mods[0]
    ports = [p.strip() for p in portlist.split(",") if p.strip()]
    if re.search(r"\bassign\b", body):
        raise SystemExit("seq_spice: assign in the netlist (a port alias needs a buffer cell)")
    cells = []
    for m in re.finditer(r"\b(\w+)\s+(\\?\S+)\s*\((\s*\..*?)\)\s*;", body, re.S):
        ctype, inst, conns = m.groups()
        pins = {}
        for c in re.finditer(r"\.(\w+)\s*\(([^()]*)\)", conns):
            pins[c.group(1)] = net_name(c.group(2)) if c.group(2).strip() else None
        cells.append((ctype, inst, pins))
    if not cells:
        raise SystemExit("seq_spice: no cell instances in the netlist")
    return name, ports, cells


def to_spice(name, ports, cells, kit):
    out = [
        f"* {name}: synthesised by Yosys to sg13g2 standard cells; written by scripts/seq_spice.py",
        "* (generated, not hand-written). Kit cell SPICE port order; VDD and VSS are ports.",
        f".subckt {name} {' '.join(ports)} VDD VSS",
    ]
    nc = 0
    for ctype, inst, pins in cells:
        if ctype not in kit:
            raise SystemExit(f"seq_spice: cell {ctype} is not in the kit's SPICE")
        nodes = []
        for p in kit[ctype]:
            if p in ("VDD", "VSS"):
                nodes.append(p)
                continue
            if p not in pins:
                raise SystemExit(f"seq_spice: {inst} ({ctype}) has no connection on pin {p}")
            net = pins[p]
            if net is None:  # an unconnected output
                nc += 1
                net = f"nc_{nc}"
            nodes.append(net)
        extra = set(pins) - set(kit[ctype])
        if extra:
            raise SystemExit(f"seq_spice: {inst} ({ctype}) has pins the kit cell lacks: {extra}")
        iname = "X" + re.sub(r"[^A-Za-z0-9]", "", inst.lstrip("\\"))
        out.append(f"{iname} {' '.join(nodes)} {ctype}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    with open(argv[1]) as f:
        text = f.read()
    name, ports, cells = parse_verilog(text)
    spice = to_spice(name, ports, cells, kit_ports(argv[2]))
    with open(argv[3], "w") as f:
        f.write(spice)


if __name__ == "__main__":
    main(sys.argv)
