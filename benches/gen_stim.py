#!/usr/bin/env python3
"""The one writer of the whole-macro decks' stimulus files. Each deck (benches/access.sp,
macro_function.sp, entry_edge.sp, reset_write.sp, reset_admit.sp, power.sp) is a short hand-written deck
that includes its stimulus file, typed out here from the schedules in benches/gen_access.py,
gen_macro_function.py with macro_sched.py, gen_dr.py and gen_power.py, with the pieces shared in
benches/deckgen.py:
  benches/access_stim.spice, macro_function_stim.spice, entry_edge_stim.spice,
  reset_write_stim.spice, reset_admit_stim.spice, power_stim.spice, and the model bench's
  transistor read, model_read_stim.spice (schedule in benches/gen_model.py)
usage: python3 benches/gen_stim.py [--check]   (from the project's root, after make seq: the
       sequencer's flop instances are read from build/seq.spice). --check writes nothing and
       fails if a committed file differs from what it would write.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deckgen as G  # noqa: E402
import gen_access  # noqa: E402
import gen_dr  # noqa: E402
import gen_macro_function  # noqa: E402
import gen_model  # noqa: E402
import gen_power  # noqa: E402


def files():
    out = {"access_stim.spice": gen_access.stimulus(),
           "macro_function_stim.spice": gen_macro_function.stim(),
           "power_stim.spice": gen_power.stim(),
           "model_read_stim.spice": gen_model.stimulus()}
    for name, (text, _stop) in gen_dr.stims().items():
        out[f"{name}_stim.spice"] = text
    return out


def main(argv):
    check = "--check" in argv[1:]
    stale = []
    for name, text in files().items():
        path = os.path.join(G.ROOT, "benches", name)
        if check:
            old = open(path).read() if os.path.isfile(path) else None
            if old != text:
                stale.append(name)
        else:
            with open(path, "w") as f:
                f.write(text)
            print(f"wrote benches/{name}")
    if stale:
        print("stale stimulus files (run python3 benches/gen_stim.py): " + " ".join(stale),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
