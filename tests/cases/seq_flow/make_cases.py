#!/usr/bin/env python3
"""Write the cases of tests/test_seq_flow_check.py (run once; output committed beside it).

Each case is a run folder as flow/run.sh leaves it, with the four files that
scripts/seq_flow_check.py reads, in the formats that the router (TritonRoute's DRC report and
its DRT-0199 line) and OpenSTA (report_worst_slack) wrote on this machine:
  clean/       no violation; setup 5.4734 (slow) and 5.7782 (fast), hold 0.4234 (slow) and
               0.1456 (fast): setup 5.4734 from slow, hold 0.1456 from fast
  swapped/     the corners' slacks the other way round: setup 5.4734 from fast, hold 0.1456 from slow
  violations/  3 violations (a short, a spacing, a cut short), the log agrees: violations = 3
  negative/    setup -0.3120 at fast (slow +2.5000), hold -0.0210 at slow (fast +0.0300)
  no_fast/     the fast corner's OpenSTA log missing: refused
  no_drc/      the DRC report missing: refused
  drc_garbled/ a line in the DRC report that is no part of an entry: refused
  drc_cut/     the last DRC entry without its bbox line: refused
  disagree/    the report lists 2 violations, the router's log 0: refused
  unfinished/  the router's log has no final count: refused
  sta_garbled/ "worst slack max" is not a number: refused
  sta_warning/ check_setup printed a warning (an unconstrained port): refused
  sta_inf/     no constrained path ("worst slack max INF"): refused
"""
import os
import shutil

HERE = os.path.dirname(os.path.abspath(__file__))
STAGE = os.path.join("ihp-sg13g2", "cupram_seq", "base")

ENTRIES = {
    "short": "violation type: Short\n\tsrcs: net:net8 net:net5\n"
             "\tbbox = (21.5000, 50.6750) - (21.7000, 50.9650) on Layer Metal2\n",
    "spacing": "violation type: Metal Spacing\n\tsrcs: net:pd_s1 net:rst_s1\n"
               "\tbbox = (33.5000, 50.1250) - (33.7000, 50.3000) on Layer Metal2\n",
    "cut": "violation type: Cut Short\n\tsrcs: net:state\\[0\\]\n"
           "\tbbox = (50.3050, 47.3550) - (50.4950, 47.5450) on Layer Via1\n",
}


def route_log(n, final=True):
    text = ("[INFO DRT-0195] Start detailed routing.\n"
            "    Completing 60% with 16 violations.\n"
            "    Completing 100% with 9 violations.\n"
            "[INFO DRT-0199]   Number of violations = 9.\n"
            "[INFO DRT-0195] Start 1st optimization iteration.\n"
            f"    Completing 100% with {n} violations.\n")
    if final:
        text += f"[INFO DRT-0199]   Number of violations = {n}.\n"
    return text + "[INFO DRT-0198] Complete detail routing.\n"


def sta_log(setup, hold, extra=""):
    return ("OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.\n"
            + extra + f"setup:\nworst slack max {setup}\nhold:\nworst slack min {hold}\n"
            "Startpoint: RST_N (input port clocked by CLK)\nEndpoint: SLEEP_T (output port "
            "clocked by CLK)\n                                 5.4734   slack (MET)\n")


def case(name, drc, log, slow, fast):
    top = os.path.join(HERE, name)
    shutil.rmtree(top, ignore_errors=True)
    files = {os.path.join("reports", STAGE, "5_route_drc.rpt"): drc,
             os.path.join("logs", STAGE, "5_2_route.log"): log,
             os.path.join("sta", "slow.log"): slow,
             os.path.join("sta", "fast.log"): fast}
    for path, text in files.items():
        if text is None:
            continue
        os.makedirs(os.path.dirname(os.path.join(top, path)), exist_ok=True)
        with open(os.path.join(top, path), "w") as f:
            f.write(text)


SLOW = sta_log("5.4734", "0.4234")
FAST = sta_log("5.7782", "0.1456")
THREE = ENTRIES["short"] + ENTRIES["spacing"] + ENTRIES["cut"]

case("clean", "", route_log(0), SLOW, FAST)
case("swapped", "", route_log(0), sta_log("5.7782", "0.1456"), sta_log("5.4734", "0.4234"))
case("violations", THREE, route_log(3), SLOW, FAST)
case("negative", "", route_log(0), sta_log("2.5000", "-0.0210"), sta_log("-0.3120", "0.0300"))
case("no_fast", "", route_log(0), SLOW, None)
case("no_drc", None, route_log(0), SLOW, FAST)
case("drc_garbled", ENTRIES["short"] + "Total violations: 1\n", route_log(1), SLOW, FAST)
case("drc_cut", ENTRIES["short"] + "violation type: Short\n\tsrcs: net:a net:b\n", route_log(2),
     SLOW, FAST)
case("disagree", ENTRIES["short"] + ENTRIES["spacing"], route_log(0), SLOW, FAST)
case("unfinished", "", route_log(0, final=False), SLOW, FAST)
case("sta_garbled", "", route_log(0), sta_log("5.47x", "0.4234"), FAST)
case("sta_warning", "", route_log(0),
     sta_log("5.4734", "0.4234", "Warning: There is 1 output port missing set_output_delay.\n"), FAST)
case("sta_inf", "", route_log(0), sta_log("INF", "0.4234"), FAST)
