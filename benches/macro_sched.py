"""Schedule of the whole-macro function bench (benches/macro_function.sp), shared by the
deck's writer (benches/gen_macro_function.py) and its measurement (benches/macro_check.py).

One transient in three parts:
Phase 1: reset, write a checkerboard to all 16 words, read it back, write its inverse, raise
PD, run CLK 5 more cycles, hold it low.
Settling (SETTLE ns, from P1_STOP): retention with CLK low and the wake-up's inputs static;
VDDA falls onto its DC retention point and VDDP, the bitlines and the periphery's registers
float down to theirs.
Phase 2 (from P2_T0 = P1_STOP + SETTLE; its times below are counted from P2_T0): retention
held 200 ns more, PD falls, CLK runs; until READY the inputs would write (CEN = WEN = 0,
A = 5, D = 0x5A5A); from the first edge after READY, read all 16 words.
Times in ns. CLK period 20 ns (50 MHz), high 10 ns; inputs change 1 ns after CLK falls.
"""

PERIOD = 20.0
HIGH = 10.0
WORDS = 16
BITS = 16

# ---- phase 1
P1_FIRST_EDGE = 10.0          # CLK rises at 10 + 20 k
P1_RST_RELEASE = 25.0         # RST_N rises between edges 0 and 1
P1_WRITE0 = 5                 # first write edge: READY has been up since edge 3
P1_READ0 = P1_WRITE0 + WORDS
P1_WRITE1 = P1_READ0 + WORDS
P1_PD_EDGE = P1_WRITE1 + WORDS   # PD rises 5 ns after this (idle) edge
P1_PD_DELAY = 5.0
P1_CLK_AFTER_PD = 5           # CLK cycles after PD rises, then CLK held low
P1_LAST_EDGE = P1_PD_EDGE + P1_CLK_AFTER_PD
P1_STOP = P1_FIRST_EDGE + PERIOD * P1_LAST_EDGE + 30.0

# ---- settling, then phase 2
SETTLE = 500000000.0          # 500 ms in retention before the 200 ns that the row holds: at ss_cold
                              # VDDP, floating, was still 5.9 mV above its DC point after 50 ms;
                              # after 500 ms it and VDDA move by 0.0031 mV at most over the last 50 ms
P2_PD_FALL = 200.0            # retention held 200 ns from the DC retention point
P2_FIRST_EDGE = 205.0         # CLK runs from here: CLK rises at 205 + 20 j
P2_WAKE_WORD = 5              # inputs during wake: a write of P2_WAKE_DATA to word 5
P2_WAKE_DATA = 0x5A5A
P2_READY_EDGE = 2             # expected: READY rises at the third edge after PD falls
P2_READ0 = P2_READY_EDGE + 1  # first read: the first edge after READY
P2_LAST_EDGE = P2_READ0 + WORDS
P2_STOP = P2_FIRST_EDGE + PERIOD * P2_LAST_EDGE + 5.0
P2_T0 = P1_STOP + SETTLE      # phase 2's time origin in the transient
STOP = P2_T0 + P2_STOP


def p1_edge(k):
    return P1_FIRST_EDGE + PERIOD * k


def p2_edge(j):
    return P2_FIRST_EDGE + PERIOD * j


def checker(word):
    """Checkerboard word: bit b of word w is (w + b) mod 2."""
    return sum(((word + b) % 2) << b for b in range(BITS))


def inverse(word):
    return checker(word) ^ ((1 << BITS) - 1)


def p1_ops():
    """Edge index -> ('w', addr, data) | ('r', addr); other edges are idle (CEN = 1)."""
    ops = {}
    for w in range(WORDS):
        ops[P1_WRITE0 + w] = ("w", w, checker(w))
        ops[P1_READ0 + w] = ("r", w)
        ops[P1_WRITE1 + w] = ("w", w, inverse(w))
    return ops


def p2_ops():
    ops = {}
    for j in range(P2_READ0):
        ops[j] = ("w", P2_WAKE_WORD, P2_WAKE_DATA)
    for w in range(WORDS):
        ops[P2_READ0 + w] = ("r", w)
    return ops


def reads():
    """[(phase, edge time, sample time, word, expected data)] over the two full reads
    (phase 2's times counted from P2_T0).
    Q of a read at edge t is sampled 0.5 ns before the next edge (it holds until then)."""
    out = []
    for w in range(WORDS):
        t = p1_edge(P1_READ0 + w)
        out.append((1, t, t + PERIOD - 0.5, w, checker(w)))
    for w in range(WORDS):
        t = p2_edge(P2_READ0 + w)
        out.append((2, t, t + PERIOD - 0.5, w, inverse(w)))
    return out
