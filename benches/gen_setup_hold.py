#!/usr/bin/env python3
"""Type out benches/setup_hold_regs.spice, the input registers of the top level as one subcircuit
for the setup and hold bench (benches/setup_hold.py), from the very lines of spice/cupram.spice:
  - its section "input registers on VDDP" whole (the CLK pin's buffer, the CEN and WEN inverters,
    the kit registers of CEN, WEN and A, the clock gate, DG and DGB, the 16 data latches, and the
    cparasitic lines of that section);
  - what the top level hangs on the registers' outputs: the control block (XCTL, which takes
    CE_R, WR_R and CLKP and makes WE, which closes the data latches with CLKDG) with the wire loads
    of its outputs, and the row decoder's two predecoders (which take AR0..AR3), their lines of
    spice/row_decoder.spice with their nets renamed as the top level's XDEC line connects them.
The write drivers' DIN on DR0..DR15 is in the array, not in the top level's file: each DR gets the
gate load of one write driver's DIN in its place, 2.9 fF (its charge over its swing, 0 to 1.2 V in
1 ns, in a run of the write driver alone at tt with WE low), the one estimate here.
usage: python3 benches/gen_setup_hold.py [--check]   (from any folder). --check writes nothing
       and fails if the committed file differs from what it would write.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "cupram.spice")
DEC = os.path.join(ROOT, "spice", "row_decoder.spice")
OUT = os.path.join(ROOT, "benches", "setup_hold_regs.spice")
PORTS = ["CLK", "CEN", "WEN"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)] + [
    "ACT", "VDDP", "VSS"]


def logical_lines(path):
    """Lines with SPICE continuations (+) joined."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and out:
                out[-1] += " " + line[1:].strip()
            else:
                out.append(line)
    return out


def section(lines, title):
    """The lines of the top level's section '* ---- TITLE...' up to the next section."""
    start = [i for i, x in enumerate(lines) if x.startswith("* ---- " + title)]
    if len(start) != 1:
        raise SystemExit(f"{TOP}: section '{title}' found {len(start)} times")
    i = start[0]
    end = next((j for j in range(i + 1, len(lines))
                if lines[j].startswith("* ---- ") or lines[j].startswith(".ends")), None)
    if end is None:
        raise SystemExit(f"{TOP}: section '{title}' has no end")
    return lines[i:end]


def instance(lines, name):
    found = [x for x in lines if x.split() and x.split()[0] == name]
    if len(found) != 1:
        raise SystemExit(f"instance {name} found {len(found)} times")
    return found[0]


def cap_lines(lines, nets):
    """cparasitic lines whose first node is one of nets."""
    return [x for x in lines if x.split() and x.split()[0].startswith("X") and len(x.split()) > 3
            and x.split()[3] == "cparasitic" and x.split()[1] in nets]


def predecoders(top_lines):
    """The row decoder's predecoder lines (and their wire loads), nets as XDEC connects them."""
    xdec = instance(top_lines, "XDEC").split()
    dec = logical_lines(DEC)
    head = [x for x in dec if x.lower().startswith(".subckt row_decoder")]
    if len(head) != 1:
        raise SystemExit(f"{DEC}: no single .subckt row_decoder")
    ports = head[0].split()[2:]
    if len(ports) != len(xdec) - 2:
        raise SystemExit(f"XDEC has {len(xdec) - 2} nets, row_decoder {len(ports)} ports")
    net = dict(zip(ports, xdec[1:-1]))
    keep = [x for x in dec if x.split() and x.split()[0] in ("XPLO", "XPHI")]
    if len(keep) != 2:
        raise SystemExit(f"{DEC}: XPLO and XPHI expected")
    outs = {n for x in keep for n in x.split()[4:8]}
    keep += cap_lines(dec, outs)
    # nets inside the row decoder keep their names with a prefix; ports take the top level's nets
    ren = lambda n: net.get(n, n if n in ("VSS",) else "DEC_" + n)  # noqa: E731
    out = []
    for x in keep:
        tok = x.split()
        if tok[-1] == "predec":
            tok = ["XDEC_" + tok[0]] + [ren(n) for n in tok[1:-1]] + [tok[-1]]
        else:  # cparasitic: name node VSS c=..
            tok = ["XDEC_" + tok[0], ren(tok[1]), ren(tok[2])] + tok[3:]
        out.append(" ".join(tok))
    return out


def text():
    lines = logical_lines(TOP)
    regs = section(lines, "input registers on VDDP")
    ctl_sec = section(lines, "control and row decoder")
    xctl = instance(ctl_sec, "XCTL")
    ctl_outs = xctl.split()[5:10]  # PRE_N WLEN WE SAE STROBE
    used = {n for x in regs if x.split() and x.split()[0].startswith("X") for n in x.split()[1:]}
    for n in ("CLKP", "CE_R", "WR_R", "WE", "CLKDG") + tuple(f"DR{i}" for i in range(16)):
        if n not in used:
            raise SystemExit(f"{TOP}: net {n} not in the input registers' section")
    L = ["* cupram: the input registers of the top level as one subcircuit, with what hangs on their",
         "* outputs, for the setup and hold bench (benches/setup_hold.py).",
         "* Generated by benches/gen_setup_hold.py from spice/cupram.spice (section \"input registers",
         "* on VDDP\", the control block XCTL and its outputs' wire loads) and spice/row_decoder.spice",
         "* (the predecoders XPLO and XPHI and their lines' wire loads); do not edit by hand.",
         ".include ../build/xschem/q_latch.spice",
         ".include ../build/xschem/sae_delay.spice",
         ".include ../build/xschem/control.spice",
         ".include ../build/xschem/predec.spice",
         "",
         ".subckt setup_hold_regs " + " ".join(PORTS)]
    L += regs
    L += ["", "* ---- from the section \"control and row decoder\": the control block and its outputs' wires",
          xctl] + cap_lines(ctl_sec, ctl_outs)
    L += ["* ---- the write drivers' DIN on each DR (an estimate: one write driver's DIN gate, 2.9 fF at tt)"]
    L += [f"XCDIN{i} DR{i} VSS cparasitic c=2.9f" for i in range(16)]
    L += ["* ---- from spice/row_decoder.spice: the predecoders on AR0..AR3 (nets inside it as DEC_*)"]
    L += predecoders(ctl_sec)
    L += [".ends setup_hold_regs", ""]
    return "\n".join(L)


def main(argv):
    new = text()
    if "--check" in argv[1:]:
        try:
            old = open(OUT).read()
        except OSError:
            old = None
        if old != new:
            print(f"{os.path.relpath(OUT, ROOT)} is out of date: run python3 benches/gen_setup_hold.py",
                  file=sys.stderr)
            return 1
        return 0
    with open(OUT, "w") as f:
        f.write(new)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
