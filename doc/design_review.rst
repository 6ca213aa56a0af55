Design review table
===================

One row for each finding on cupram: the design review of the plan (DR-1 to DR-8), its review
after the plan changed (DR-9 to DR-16), the second reading of the plan (S-1 to S-4, below the
table) and the review of the first circuit (R1 to R7). Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it with its figure.
"CI" is ``signoff run signoff/cupram.toml`` (``make test``), which runs each named bench at
every corner its rows ask for; figures quoted come from the single runs named beside them, all
on the schematic unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run, figure
     - status
   * - DR-1
     - cell sized at corners where the margins do not bind
     - high
     - samples and constraints at ss_cold, sf_cold, ff_hot, fs_hot, all 1.08 V, hold margin at each corner's own retention VDDA; the sized cell checked at all five corners
     - ``make size``: samples and constraints at ss_cold, sf_cold, ff_hot, fs_hot, all 1.08 V, hold margin at each corner's own retention VDDA; the sized cell checked with 30 samples (seed 2002) at all five corners (``sizing/result.toml`` [check]); the sign-off margin benches with 30 samples: ``signoff sim signoff/cupram.toml read_margin --corner C --samples 30`` (and write_margin, hold_margin): mean - 4 sigma (result.toml check), rnm / wm / hnm mV: tt 142.8 / 257.7 / 372.1; ss_cold 171.1 / 201.6 / 345.1; ff_hot 90.5 / 318.0 / 276.1; sf_cold 184.1 / 167.3 / 355.0; fs_hot 84.1 / 361.1 / 260.9. Sign-off benches: rnm 144.1 (tt), 173.6 (ss_cold), 84.5 (fs_hot), 185.7 (sf_cold), 90.9 (ff_hot); wm 242.5 (tt), 190.0 (ss_cold), 347.9 (fs_hot), 153.3 (sf_cold), 304.3 (ff_hot); hnm 372.5 (tt), 297.0 (ss_cold), 287.9 (ff_hot), 324.6 (sf_cold, committed deck), 260.2 (fs_hot); tt, ss_cold, ff_hot and fs_hot from runs of the hold deck before its supply ramp (tt also before its rshunt). The GP's active constraints are rnm at ff_hot and wm at sf_cold
     - met at all five corners
   * - DR-2
     - guard band thinner than the 30-sample estimate's error
     - high
     - GP target = limit + q_wc + 2 standard errors of a 30-sample mean - 4 s; sigma root-sum-square over the devices with the kit's VTH and mobility terms
     - ``sizing/result.toml`` [targets]: target = limit + q_wc + 2 standard errors of a 30-sample mean - 4 s (0.556 sigma each); sigma root-sum-square over the six devices with the kit's VTH and mobility terms, scaled by a 30-sample run at the optimum: e.g. rnm ff_hot 30 + 30.5 + 17.3 = 77.8 mV (active); wm sf_cold 100 + 30.5 + 28.9 = 159.4 mV (active); every hnm target 62 to 64 mV against model figures of 265 to 367 mV
     - met at the optimum; the 15 goals are judged in CI
   * - DR-3
     - periphery header sized for wake, not for active current
     - high
     - main header HP 160 um for at most 3 % droop at peak; trickle header HPT for the wake ramp, HP one synchroniser edge later
     - access bench (``signoff sim signoff/cupram.toml access --corner C --at vdd=1.08 --at temp=T``) prints vddp_droop_mv; the function bench prints i_wake_peak_ma (peak VDD current from PD falling to READY): droop 26.0 to 35.2 mV over nine of the ten conditions (worst fs_hot 125 C 35.2, tt 125 C 33.9, against the plan's 3 %, 32.4 mV; ff_hot 125 C not run), from runs of the access deck before its rshunt and gmin options; access time met at all nine (worst 3.145 ns, ss_cold 125 C). Wake: i_wake_peak_ma 3.46 at tt (``macro_function --corner tt``, run without rshunt), the whole VDD pin with CLK running, not the trickle header's in-rush alone
     - droop over the plan's budget at 125 C: open item ``vddp_droop`` in pending
   * - DR-4
     - word lines and write driver not held by the always-on domain during wake
     - high
     - WLOFF from the VDD domain on an NMOS pull-down in every word-line driver and in the write driver's enable
     - function bench: wl_wake_max_mv, the highest word-line voltage from PD falling to the first read edge, at every corner in CI: 2.41 mV at tt (``signoff sim signoff/cupram.toml macro_function --corner tt``, before rshunt), 3.46 mV at fs_hot, 2.7 mV at ss_cold, 3.8 mV at ff_hot, 2.5 mV at sf_cold (earlier forms of the deck, up to the first read after wake)
     - own row ``wake_wl`` (at most 100 mV) at tt; the other corners wait for the function bench (``cupram:spec:function`` in pending)
   * - DR-5
     - power-down entry and READY on the same edge
     - high
     - READY and ACT fall at edge N, WLOFF and ISO at N+1, headers at N+2; EN registered at the launching edge
     - ``entry_edge`` bench (row ``entry_edge``): a write on the entry edge N, WLOFF at N+1, headers off at N+2, wake, read back: 16 of 16 bits at tt (``signoff sim signoff/cupram.toml entry_edge --corner tt``, sized cell)
     - met
   * - DR-6
     - reset cuts a write; register reset reads as "write word 0"
     - high
     - CE_R and WR_R registered active high, access-path register resets tied off; RST_N stops new accesses through ACT
     - ``reset_write`` bench (row ``reset_write``): RST_N falls 0.5 ns after a write edge, every word read back; ``reset_admit`` bench (row ``reset_admit``): RST_N 5 ns before an edge while the host's registers clear: reset_write 256 of 256 bits at tt (first-cut cell; with the sized cell in CI); reset_admit 16 of 16 at tt (sized cell)
     - met at tt
   * - DR-7
     - retention voltage too low at the fast-NMOS hot corner
     - high
     - DR sized at the corners where VDDA is lowest (fs_hot, ss_cold, 1.08 V)
     - hold bench prints vret_mv beside hnm_mv at every corner (CI); ``sizing/result.toml`` [check] vret at five corners; function and power benches print VDDA at the whole macro's retention point: hold bench, 30 samples, vret range: tt 907 to 950, ss_cold 736 to 764, ff_hot 831 to 859, sf_cold 859 to 886, fs_hot 761 to 786 mV (hnm mean - 4 sigma 372.5, 297.0, 287.9, 324.6, 260.2 mV); result.toml vret means: tt 959.6, ss_cold 843.1, ff_hot 858.2, sf_cold 934.4, fs_hot 785.0 mV; whole macro at tt: 1060.5 mV (function bench) and 1060.6 mV (power bench). The whole macro's VDDA sits 100 mV above the hold bench's array at tt; not traced yet (the hold bench's lower VDDA is the harder case for the hold margin)
     - met where run
   * - DR-8
     - access model and budget add up a path the circuit does not use
     - medium
     - t_acc = t(CLK to SAE) + t(SA) + t(STROBE to Q); split only in the sense margin check
     - the model is not built; the split at SAE is checked by the own row ``sense_margin`` (split less 4 sigma of SA offset at least 30 mV, every corner, 1.08 V, -40 and 125 C): sense margin 387 to 946 mV over nine conditions (access bench, sigma 14.1 mV, the worst of ten sa_offset runs of 30 samples)
     - model: pending (``model``, ``cupram:spec:model_agreement``)
   * - DR-9
     - a word-line pulse that ends early while WE keeps its CLK-high width: the write driver holds BL at 0 against an open precharge device
     - high
     - see below
     - see below
     - open
   * - DR-10
     - reset admits the next edge (plan text); a host that clears its registers writes 0x0000 to word 0
     - high
     - see below
     - see below
     - open
   * - DR-11
     - CI budget: the first caps need 675 CPU minutes, 84 minutes on 8 cores
     - medium
     - see below
     - see below
     - open
   * - DR-12
     - DIN drawn as a through-line shorts D[15:0] in abutted columns
     - high
     - see below
     - see below
     - open
   * - DR-13
     - SAE timed from the clock: a read after an idle cycle at ss_cold -40 C starts the latch with 70 mV and reads all 16 bits inverted
     - high
     - see below
     - see below
     - open
   * - DR-14
     - a SAE that follows a shortened WLEN down reopens the pass gates under an open STROBE
     - high
     - see below
     - see below
     - open
   * - DR-15
     - the worst access moved to the first read after idle, wake-up or reset
     - medium
     - see below
     - see below
     - open
   * - DR-16
     - twice the need is about 70 ps of guard at -40 C
     - high
     - see below
     - see below
     - open
   * - R1
     - active current 157.5 uA at tt against 120 uA
     - high
     - see below
     - see below
     - open
   * - R2
     - sense timing (DR-13 to DR-16 on the circuit)
     - high
     - see below
     - see below
     - open
   * - R3
     - whole-macro transients stop with "timestep too small" at some corners; a loose tolerance gave wrong bits at ff_hot
     - high
     - see below
     - see below
     - open
   * - R4
     - CI took 42 to 55 minutes, over 45
     - medium
     - see below
     - see below
     - open
   * - R5
     - the whole macro's retention VDDA (1060 mV at tt) is above the hold bench's (907 to 950 mV)
     - medium
     - see below
     - see below
     - open
   * - R6
     - documents in two folders; whole-macro decks too long to read on a page
     - low
     - see below
     - see below
     - open
   * - R7
     - retention current at ff_hot 6.53 uA against the 2 uA stretch row
     - low (stretch)
     - see below
     - see below
     - open

Second reading of the plan (S-1 to S-4)
---------------------------------------

Four cases found by reading the plan (cupram architecture, sections 1, 2, 3 and 5) against the
cupram specification. Each held for the plan as written; this page says in short what each
case is, what the design does about it, and which run of the project's own sign-off
configuration (``signoff/cupram.toml``) keeps it. The figures are in the table above beside
the run that made them.

S-1 A reset still admits the next edge's access
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

S-2 The function bench wakes from a live periphery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

S-3 EN registered from CE_R fires one cycle late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

S-4 No binding check that SAE waits for enough split
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
