Design review: second reading of the plan
=========================================

Four cases found by reading the plan (cupram architecture, sections 1, 2, 3 and 5) against the
cupram specification. Each held for the plan as written; this page says in short what each
case is, what the design does about it, and which run of the project's own sign-off
configuration (``signoff/cupram.toml``) keeps it. The figures are in ``docs/review.md`` beside
the run that made them.

1. A reset still admits the next edge's access
----------------------------------------------

Case: the plan lets ACT fall only at the clock edge after RST_N falls. A host that shares the
reset clears its own output registers, so the macro's pins read CEN = WEN = 0, A = D = 0
at that edge; with ACT still 1 the control register admits "write 0 to word 0", and a reset
destroys a word, against the plan's rule that a reset keeps the data.

Design: the sequencer's ACT is ``act_q & rst_s2``, where ``rst_s2`` is the reset
synchroniser's output, cleared asynchronously by RST_N, so ACT (and READY) fall as RST_N falls,
not at the next edge. The control block registers ACT alone (ACT_R, reset tied off), so an
access admitted before the reset still completes and none is admitted after it.

Row: ``reset_admit`` (bench ``reset_admit``): word 0 holds 0xFFFF, RST_N falls 5 ns before an
edge while the host's registers clear; after the reset word 0 and a second word are read back.

2. The function bench wakes from a live periphery
-------------------------------------------------

Case: a retention phase that starts with only VDDA at its DC point leaves VDDP, the bitlines and
the periphery's registers near their active values for the whole 200 ns, so wake-up never starts
from a collapsed periphery, and a weak trickle header or a word-line glitch during the VDDP ramp
would pass unseen.

Design: ``macro_function`` is one transient. After the writes and reads, PD rises, CLK stops
and the macro stays 5 ms in retention with nothing switching: VDDA falls onto the diode's DC
point, VDDP (floating), the bitlines and the periphery's input registers decay to theirs. The
200 ns that the row holds start from there, with the simulated state, nothing set by hand.
During wake the inputs would write (word 5, 0x5A5A) until READY; the first read is at the first
edge after READY. The post step prints VDDA and VDDP where the 200 ns start and the highest
word-line voltage during wake. At tt VDDP was 174 mV there after 500 us of settling (at
ss_cold 625 mV and still falling, hence the 5 ms). The row ``function`` asks for this at every
corner; it is open (the transient does not yet run through at every corner).

Rows: ``retention_vddp`` (VDDP where the 200 ns start, at most 600 mV) and ``wake_wl`` (the
highest word-line voltage during wake, at most 100 mV), at tt while ``function`` is open; the
case stays on the open list with ``function``.

3. EN registered from CE_R fires one cycle late
-----------------------------------------------

Case: CE_R is itself an input register, so a control register that samples CE_R & ACT sees the
previous cycle's CE_R and fires the access one cycle late with the next cycle's A and D. Gating
CE_R with the live ACT instead cuts the write admitted at the entry edge and admits an access at
the wake edge.

Design: the control block registers ACT alone at the launching edge (ACT_R) and makes
EN = ACT_R & CE_R, both registered at the same edge (the second of the case's two fixes). CE_R is
never gated by the live ACT.

Rows: ``entry_edge`` (bench ``entry_edge``): a write on the retention entry edge completes and is
read back after wake; ``function`` and ``function_typical``: wake-up with inputs that would write
before READY, then every word read back.

4. No binding check that SAE waits for enough split
---------------------------------------------------

Case: the function and access rows run without mismatch, so the sense amplifier has no offset in
them; an SAE moved earlier than the split allows still reads right there and even improves the
access time, while real parts misread. The plan names ``sense_margin`` without a limit or bench,
and its worst case (sf at 125 C) is not one of the five corners.

Design: the access bench prints the bitline split at SAE, and ``sense_margin_mv`` = split less
4 sigma of the sense amplifier's offset (sigma 14.1 mV, the worst of ten ``sa_offset`` runs of 30
fixed-seed samples, five corners at -40 and 125 C). The split measured at SAE is 440 to 1000 mV,
so the row holds with a wide margin.

Row: ``sense_margin``: at least 30 mV at every corner at 1.08 V, both -40 and 125 C; the sf
corner at 125 C is reached through ``at`` on the sf_cold corner.
