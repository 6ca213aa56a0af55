Design review table
===================

One row for each finding on cupram: the design review of the plan (DR-1 to DR-8), its review
after the plan changed (DR-9 to DR-16) and the review of the CI run and the datasheet's needs (DR-17 to DR-19), the second reading of the plan (S-1 to S-4, below the
table), the review of the first circuit (R1 to R7) and the project's own findings on the
circuit and layout since (P-1 to P-5). Each row gives the failing case, its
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
     - main header HP for at most 3 % droop at peak (160/0.13 um first, 360/0.18 um since P-2); trickle header HPT for the wake ramp, HP one synchroniser edge later
     - access bench (``signoff sim signoff/cupram.toml access --corner C --at vdd=1.08 --at temp=T``) prints vddp_droop_mv; the function bench prints i_wake_peak_ma (peak VDD current from PD falling to READY). With HP at 160/0.13 um the droop read 26.0 to 35.2 mV over nine conditions and 41.0 mV at ss_cold 125 C, over the plan's 3 % (32.4 mV); with HP at 360/0.18 um (P-2) 15.5 to 26.3 mV at all ten conditions in the CI run of 2026-12-26 06:30 UTC, access met at all ten. Wake: i_wake_peak_ma 3.46 at tt (``macro_function --corner tt``, run without rshunt), the whole VDD pin with CLK running, not the trickle header's in-rush alone
     - met: the droop item (vddp_droop) closed by the wider header, row P-2
   * - DR-4
     - word lines and write driver not held by the always-on domain during wake
     - high
     - WLOFF from the VDD domain on an NMOS pull-down in every word-line driver and in the write driver's enable
     - function bench: wl_wake_max_mv, the highest word-line voltage from PD falling to the first read edge, at every corner in CI: 2.41 mV at tt (``signoff sim signoff/cupram.toml macro_function --corner tt``, before rshunt), 3.46 mV at fs_hot, 2.7 mV at ss_cold, 3.8 mV at ff_hot, 2.5 mV at sf_cold (earlier forms of the deck, up to the first read after wake)
     - met: wl_wake_max_mv 6.6 (tt), 10.2 (ss_cold), 11.1 (ff_hot), 7.6 (sf_cold), 11.0 mV (fs_hot) on the extracted column (CI of 2026-12-25 20:05 UTC); own row ``wake_wl`` (at most 100 mV) at tt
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
     - the word-line pulse that ends early is built for reads only (it ends once SAE fires, from the SAE latch's own node); a write keeps its word line and WE for the CLK-high half and both fall before PRE_N falls, PRE_N's fall waiting for CLKWD (CLKW two gate delays later)
     - own row write_precharge_order on the access bench (the smallest time from the later of the word line and WE falling to PRE_N falling, three writes, every corner, 1.08 V, -40 and 125 C): -0.0077 ns at ss_cold -40 C and -0.0062 ns at sf_cold -40 C in the CI run of 2026-12-26 01:30 UTC (PRE_N fell first by a few ps); with CLKWD 0.0655 to 0.0933 ns at ss_cold and sf_cold, -40 and 125 C (`signoff sim signoff/cupram.toml access --corner ss_cold,sf_cold`, 2026-12-26 04:18 UTC, extracted column), and 0.0808 (ff_hot -40 C) to 0.1172 ns (ss_cold 125 C) at all ten conditions in the CI run of 2026-12-26 06:30 UTC on the redrawn bitcell; the power split shows precharge (19.90 uA) and the write drivers' logic (6.12 uA) apart
     - met at all ten conditions
   * - DR-10
     - reset admits the next edge (plan text); a host that clears its registers writes 0x0000 to word 0
     - high
     - ACT is cleared with the reset synchroniser's asynchronous output, so an edge that READY = 0 preceded admits nothing
     - own row reset_admit (16 of 16 bits at tt) in CI; the logic bench's check of admission is not built (see the model and logic items in signoff/pending)
     - met at tt; logic bench open
   * - DR-11
     - CI budget: the first caps need 675 CPU minutes, 84 minutes on 8 cores
     - medium
     - runs x minutes a run by bench, measured from signoff's logs, in the README; breakpoints only after CLK edges and long steps in the function bench's settling (18 % fewer time points); the hold bench at 17 to 38 s a sample; trapezoidal integration tried (24 % fewer Newton iterations on a 560 ns cut of the function deck) and not adopted: it stopped the function bench in its settling
     - CI on a clean clone, 2026-12-26 06:30 UTC: 80 minutes, about 550 CPU minutes; 2026-12-26 18:02 UTC, after the cuts of DR-17: 85 minutes, 590.7 CPU minutes, with the model, logic, flow and setup/hold benches and three planted-fault reruns added (README, CI time). The function row at five corners (about 260 CPU minutes) and the access row at ten conditions (146) alone take about 400 of the 480 CPU minutes of an hour on 8 cores (Design failures, "CI over its 45 minutes", "CI over its 60 minutes")
     - not met, attempts recorded (open item ci_time)
   * - DR-12
     - DIN drawn as a through-line shorts D[15:0] in abutted columns
     - high
     - DIN and SO leave the column at its bottom edge on Metal2, each its own; only WL, PRE_N, WE, WLOFF and SAE run through
     - ``make dr12``: two columns abutted in Magic and extracted: DIN and SO stay one net a column (4 gates on each DIN, 3 drains on each SO), 16 word lines of 4 gates, PRE_N 6, WE 4, WLOFF 8, SAE 8 gates
     - closed
   * - DR-13
     - SAE timed from the clock: a read after an idle cycle at ss_cold -40 C starts the latch with 70 mV and reads all 16 bits inverted
     - high
     - sae_delay starts at WLEN, so whatever delays the word line (EN after an idle cycle) delays SAE too
     - access bench over six reads (after a write of 1 and of 0, after an idle cycle, first after wake-up, first after RST_N release), near and far column, 1.08 V, own row read_histories: 96 of 96 bits at all ten conditions (five corners, -40 and 125 C, extracted column, CI of 2026-12-26 06:30 UTC)
     - fixed
   * - DR-14
     - a SAE that follows a shortened WLEN down reopens the pass gates under an open STROBE
     - high
     - SAE is set by the chain and held by its own latch until CLK falls (the read's done bit, which ends WLEN); STROBE = RD and (WLEN or SAE) and CLK closes at CLK falling, before SAE clears
     - own rows wl_pulse (one word-line pulse a read) and so_at_strobe (SO right at both columns when STROBE falls, six reads) on the access bench: met at all ten conditions (CI of 2026-12-26 06:30 UTC)
     - fixed
   * - DR-15
     - the worst access moved to the first read after idle, wake-up or reset
     - medium
     - the access row is the worst over the six histories
     - access bench, CI of 2026-12-26 06:30 UTC: worst t_access 3.224 ns at ss_cold 125 C and 3.050 ns at ss_cold -40 C (limit 4.0; stretch 3.0 missed at ss_cold), 1.983 to 2.643 ns at the other corners
     - fixed; the access stretch is missed at ss_cold (SAE chain at L 0.8 um for DR-16)
   * - DR-16
     - twice the need is about 70 ps of guard at -40 C
     - high
     - chain sized at ss_cold 1.08 V -40 C on the extracted column at reltol 1e-4: L 0.6 um left 0.059 ns from the far split at 90 mV to SAE, 0.65 um 0.096 ns, 0.7 um 0.135 ns; 0.8 um taken (0.216 ns); own row sense_need_to_sae (at least 0.15 ns); goal sense_margin with a 4 sigma weak cell and both sigmas from CI's mismatch runs (sa_offset_sigma, iread_sigma_rel)
     - CI of 2026-12-26 06:30 UTC (redrawn bitcell): need-to-SAE 0.310 ns at least (fs_hot -40 C), split at SAE 442.2 mV at least (ss_cold -40 C); sigma of offset as used 15.38 mV (ff_hot 125 C, 30 samples), read current sigma/mean 0.0805 (ss_cold -40 C, 30 samples); sense margin 442.2 x (1 - 4 x 0.0805) - 4 x 15.38 = 238.4 mV (154.3 mV in the CI run of 01:30 UTC on the first drawn cell, split 314.0 mV); the offset sigma reached 15.8 mV at two crossings of the ranges (Crossings, below)
     - met at all ten conditions
   * - DR-17
     - bench guards in minutes decide a healthy run: on a machine about 1.5 times slower the access bench's 25-minute guard stopped five of its first six conditions, and the whole CI could not end inside 120 minutes
     - high
     - limits by count; each bench's guard (``minutes``) at least twice its slowest run in any CI; CI within 60 minutes here by cutting what benches do beyond their rows: the access deck in 382 ns (522 before), .ic on one node of each storage pair, the hold bench in 261 DC points (461 before), the function deck at trtol 20, the model's own checks as a bench of their own so that its planted fault reruns about a minute a corner
     - the README's CI table (each bench's runs, CPU minutes, slowest run and guard, from the CI run of 2026-12-26 18:02 UTC: 85 minutes, 590.7 CPU minutes; each bench's slowest run under half its guard); each cut's measurement in Design failures, "CI over its 60 minutes"
     - guards met; CI within 60 minutes not met: 85 minutes, open item ci_time
   * - DR-18
     - Q passes through 0 inside the access window of a read (STROBE opens on SO's default before SAE), and a read of 0 settles before the sense amplifier has resolved: neither the output hold nor the access time of a read of 1 is given
     - medium
     - the access bench measures the output hold t_qhold (CLK rising to the first change of any Q) in each of its six reads and takes the access time as the worst over data and read histories; own row ``output_hold`` (at least 0.3 ns); the datasheet (Timing) describes the dip and gives both figures; the model's access is the read of 1 after an idle cycle, and Q is unknown in the model from t_qhold to t_acc
     - access bench at every condition, CI run of 2026-12-26 18:02 UTC: output hold 1.063 ns at least (ff_hot -40 C) to 1.673 ns (ss_cold -40 C), access 1.984 to 3.223 ns; the dip at ss_cold -40 C in the read that repeats word 0xFFFF: every Q bit falls at 1.673 ns and is back at 2.883 ns; at the fastest crossing, ff 1.32 V -40 C (``signoff sim sweeps/crossings.toml access --corner ff_cold_highv``, 2026-12-26 16:16 UTC), output hold 0.693 ns (the read of 1 after a write) and access 1.331 ns
     - met
   * - DR-19
     - stability and start-up of the self-biased point (VDDA in retention, held by the diode-connected PMOS against the array's leakage) not shown
     - medium
     - the datasheet (Stability and start-up) states that the macro has no feedback amplifier, names the latches and the one self-biased point, and shows VDDA's settling to its DC point and its recovery at wake-up
     - function bench, CI run of 2026-12-26 18:02 UTC at tt, sf_cold and fs_hot (the deck, then at trtol 20, stopped at ss_cold and ff_hot): VDDA drift over the last 50 ms at most 0.0002 mV, VDDP drift at most 0.0046 mV, wake-up 45.35 to 45.45 ns, 512 of 512 bits; at all five corners at the default truncation test in the runs of 06:41 to 08:37 UTC (P-4)
     - met
   * - R1
     - active current 157.5 uA at tt against 120 uA
     - high
     - energy split by rail and block (power_split bench: each block's supply through 1 mohm, adding to the VDD pin within 0.01 %); cuts: the sense amplifier's output as a NOR with not SAE, the read word-line pulse ending at SAE, data registers clocked only at a write edge, narrower precharge, one delay cell fewer, one STROBE isolation, no buffer after the output latch; then a transistor output latch (two gates from SO to Q), the SAE chain enabled in reads only, the control clocked from the registers' CLKP buffer, PRE_N, WE and STROBE drivers sized to their loads, and the 16 data registers as latches of the same cell
     - power bench at tt, extracted column: 134.99 uA (CI of 2026-12-25 19:17 UTC), 123.68 uA after the latch and driver step, 114.59 uA after the data latches (``signoff sim signoff/cupram.toml power --corner tt``, reltol 1e-4); CI of 2026-12-26 01:30 UTC: 115.66 uA (retention 18.03 nA); CI of 2026-12-26 06:30 UTC (CLKWD, the wider HP, the redrawn bitcell): 115.07 uA (retention 18.01 nA). Split as signoff runs it after the last step: 105.13 uA, control and SAE 18.25, clock and registers 22.55, precharge 19.90, sense amplifiers 14.09, output latches and Q 10.72, sequencer 7.33, write drivers 6.12, decoder 5.27, cells 0.91 (Sense timing and active current, section Active current). Latches for CE_R, WR_R and A (a further 3.4 uA in the split) were taken back: the power and access benches stopped with them
     - met: 115.07 uA against 120 uA on the extracted column (the plan's 100 uA before layout not reached on the schematic)
   * - R2
     - sense timing (DR-13 to DR-16 on the circuit)
     - high
     - as DR-13 to DR-16; the sense amplifier's tail turns on two inverters after its inputs are isolated (decided by reasoning, no comparison run); the SAE chain runs in reads only
     - as DR-13 to DR-16
     - fixed at all ten conditions
   * - R3
     - whole-macro transients stop with "timestep too small" at some corners; a loose tolerance gave wrong bits at ff_hot
     - high
     - traced: (1) the access bench set no storage node, so all 256 cells started at their metastable point (Q = QB, 0.49 to 0.54 V at 1.08 V) and left it in the same step (every node saved to the stop at sf_cold 125 C, 0.73 ns after the first edge; the node that ngspice names is only the first in its order that fails the Newton test); its stimulus now starts every storage pair, and the data latches in every whole-macro deck, by .ic; (2) one set of solver options for every whole-macro deck, benches/macro_options.spice: KLU, reltol 1e-4, abstol 0.1 nA, each with its reason; gmin 1e-10 and rshunt 1e12 dropped; reltol 1e-4 with trtol 70 (the truncation test at 1e-3's level) tried and not adopted: it stopped the function bench at tt and lengthened every access timing by 2.7 %; (3) the function bench's breakpoints only in the 5 ns after a rising and 3 ns after a falling CLK edge, 100 us maximum step in the settling (22047 points against 27024 at tt)
     - convergence check on the access deck at tt 1.08 V -40 C (by hand on signoff's run deck): a fifth of the maximum step moved every row's figure by under 0.3 % (t_access 2.4638 against 2.4636 ns, 96 of 96 bits); without gmin under 0.25 %; without rshunt under 0.01 %. At reltol 1e-3 the same deck stopped 512.1 ns in. The new function deck at tt against the run of 2026-12-25 20:05 UTC: 512 bits both, t_wake 45.3478 against 45.3479 ns, vret and vddp_ret to the last digit with the shunts; wl_wake_max 6.72 against 6.65 mV (a peak on sampled points). CI of 2026-12-26 01:30 UTC: the function bench read 512 of 512 bits at all five corners (48 to 53 minutes a run), the access bench ran through at all ten conditions, the power and design-review decks ran through. The same check on every other whole-macro deck at tt (2026-12-26 05:38 to 07:10 UTC, a fifth of every maximum step and breakpoint spacing): the same bits everywhere, every figure within 0.3 % (t_wake 45.339 against 45.340 ns, active current 114.817 against 114.902 uA; figures in benches/macro_options.spice); with the shunts gone, 5 ms of settling left VDDA above its DC point at ss_cold, now 50 ms (P-4)
     - closed
   * - R4
     - CI took 42 to 55 minutes, over 45
     - medium
     - budget by bench in the README from signoff's logs; the levers tried: the function bench in two transients (not adopted), the truncation test at reltol 1e-3's level (not adopted: 2.7 % on the access times and a stop), fewer breakpoints (adopted), trapezoidal integration (not adopted: a stop in the function bench's settling)
     - CI on a clean clone, 2026-12-26 06:30 UTC: 80 minutes (README, CI time)
     - not met, three attempts recorded (open item ci_time)
   * - R5
     - the whole macro's retention VDDA (1060 mV at tt) is above the hold bench's (907 to 950 mV)
     - medium
     - none needed: the hold rows run at 1.08 V, where VDDA's retention point is lowest; the whole macro at tt runs at 1.2 V and VDDA sits a diode drop below VDD
     - hold deck without mismatch at tt, by hand: 1060.6 mV at 1.2 V without rshunt (the power bench's figure, to 0.1 mV), 1031.8 mV with it; 958.5 and 922.5 mV at 1.08 V
     - closed: the hold margin is judged at the lower VDDA
   * - R6
     - documents in two folders; whole-macro decks too long to read on a page
     - low
     - documents in doc/; every whole-macro deck (macro_function, access, power, entry_edge, reset_write, reset_admit) is a short hand-written deck that includes its stimulus file, typed out by one writer (benches/gen_stim.py) from the schedules, and the one set of solver options
     - tests/test_stim_files.py: the committed stimulus files are the writer's output, each deck's stop and measure times are its schedule's, and each deck includes the options file and sets no option of its own
     - closed
   * - R7
     - retention current at ff_hot 6.53 uA against the 2 uA stretch row
     - low (stretch)
     - split first, then three attempts: HP 486/0.25 um, two diodes in series for DR, HA 140/0.25 um; the best (HP and DR together) not adopted: 8.6 % less for half the hold margin at ss_cold and fs_hot and a 1.9 times larger HP
     - power bench at ff_hot, CI of 2026-12-26 06:30 UTC: 4755.0 nA (extracted; 4960.3 nA before HP went to 360/0.18 um). DC split at ff_hot (4726.4 nA, 0.6 % under the power bench; by hand on a copy, 2026-12-26): always-on kit cells 2078.4 nA (sequencer 1159.5, output latches 659.8, drivers 188.8, isolation 70.3), HP 1521.9, DR 571.3, HA 488.5; attempts 4502.2, 4596.7 and 4717.0 nA, the best 4346.2 nA on the power bench (Design failures, "Hot retention current over its 2000 nA stretch")
     - out of reach: the always-on cells alone exceed 2000 nA; unmet with its figure in signoff/pending (retention_hot)
   * - P-1
     - STROBE race at a read-to-write edge: RD (EN and not WR_R) must fall before OPEN rises with WLEN, or STROBE opens in the write and Q loses the last read (89 ps on the energy split deck at tt 1.2 V)
     - medium
     - none needed: the margin is WR_R's clock-to-Q and two gates against CLKW's delay cell and two gates, measured at every condition of the access bench
     - own row strobe_race on the access bench (OPEN's rise less RD's fall at the write after a read, at least 0.08 ns: half of each edge's 10-90 % time at ff_hot -40 C): 0.1484 ns at ff_hot -40 C to 0.2228 ns at ss_cold 125 C over nine conditions (``signoff sim signoff/cupram.toml access``, 2026-12-26 04:35 to 06:29 UTC); the same range at all ten conditions in the CI run of 2026-12-26 06:30 UTC (sf_cold 125 C 0.2070 ns)
     - met
   * - P-2
     - VDDP droops up to 38.1 mV in an access (plan's budget for the header HP: 3 %, 32.4 mV), at CLK falling after a read of 1s, where the 16 columns' precharge restores a bitline taken to 0.17 V while the sense amplifiers reset: about 2.2 mA for 0.3 ns
     - medium
     - HP from 160/0.13 um to 360/0.18 um (11.7 against 18.4 ohm at ss 125 C; the longer channel also leaks less when off: 1.36 against 1.76 uA at ff 125 C 1.32 V, DC runs of HP alone)
     - access bench's vddp_droop_mv (a budget, printed, not a row): 15.5 to 26.4 mV over nine conditions after the change (2026-12-26 05:08 to 06:13 UTC), 41.0 mV before at ss_cold 125 C; CI of 2026-12-26 06:30 UTC (redrawn bitcell): 15.5 to 26.3 mV at all ten conditions, active 115.07 uA, retention 18.01 nA, hot retention 4755.0 nA
     - met
   * - P-3
     - the drawn bitcell 5.64 um2, twice the GP's estimate of 2.78 um2; BL carried 12.70 fF of wiring, BLB 14.44 fF (sum of the coupling capacitors on each net, signoff's extraction)
     - medium
     - redrawn: the cross-coupling crosses in Metal1 between the P strips, each pass gate's word line contacted at its own side edge, the substrate tie at the side edges shared with the neighbours, one n-well stripe down the column: 3.94 x 1.155 um, 4.55 um2; the write driver's ENB and a VSS line moved clear of BLB
     - ``signoff run signoff/column.toml --only drc,lvs`` (kit DRC clean, LVS match, 2026-12-26 04:54 UTC); BL 12.72 and BLB 12.88 fF; access at tt 2.4809 / 2.6313 ns (-40 / 125 C) against 2.4855 / 2.6366 before; doc/sizing.md gives the rule behind each dimension
     - balance closed; the area, 1.64 times the estimate, stays listed (bitcell_pitch) with its three drawn cells
   * - P-4
     - with no shunts in the decks, 5 ms of settling left VDDA at ss_cold 7.5 mV above its DC retention point where the 200 ns of retention start
     - low
     - 500 ms of settling, 5 ms maximum step there (50 ms left VDDP at ss_cold 5.9 mV above its DC point)
     - CI of 2026-12-26 06:30 UTC (50 ms): VDDA drift 0.012 mV at most over the last 5 ms at the five corners, 512 of 512 bits; VDDP at ss_cold 416.6 mV, still falling 2.0 mV in those 5 ms. With 500 ms of settling and a 5 ms maximum step, the bench as it now stands (``signoff sim signoff/cupram.toml macro_function``, ss_cold 06:41 UTC, the other four corners 07:58 to 08:37 UTC): 512 of 512 bits at all five, VDDP 410.7 mV at ss_cold and every drift over the last 50 ms at most 0.0031 mV, wake-up 45.25 to 45.55 ns
     - closed
   * - P-5
     - a reset in retention released WLOFF and ISO_N at the first edge after RST_N fell, within that edge's clock-to-Q of HP turning on when RST_N fell just before it: the word lines could fire before VDDP is up (design review DR-4)
     - medium
     - woken by RST_N, the sequencer's retention state goes to ENTRY2 (WLOFF and ISO still asserted, headers on) and to ACTIVE only at the edge after, so VDDP has at least one whole cycle on HP
     - logic bench (``signoff sim signoff/cupram.toml seq_bench seq_reset``, benches/seq_bench.sv with the model as the array): 6 failures before the fix (WLOFF and ISO_N released before the model's VDDP was up, three phases), 0 of 2114 checks after, reset test 0 unknown outputs (2026-12-26 15:41 UTC); rows logic_bench and logic_reset in CI
     - fixed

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
and the macro stays 500 ms in retention with nothing switching: VDDA falls onto the diode's DC
point, VDDP (floating), the bitlines and the periphery's input registers decay to theirs. The
200 ns that the row holds start from there, with the simulated state, nothing set by hand.
During wake the inputs would write (word 5, 0x5A5A) until READY; the first read is at the first
edge after READY. The post step prints VDDA and VDDP where the 200 ns start and the highest
word-line voltage during wake. At ss_cold, the slowest to settle, VDDA was 856.5 mV after 5 ms
and 848.95 mV after 50 ms, 0.02 mV from where it was 5 ms earlier (its DC point); VDDP 338.3 mV
and still falling 5.9 mV in those 5 ms (`signoff sim signoff/cupram.toml macro_function --corner
ss_cold`, 2026-12-26 05:38 UTC, 512 of 512 bits); the settling went from 5 to 50 ms there, then to 500 ms, after which VDDP at ss_cold, too, moves by under 0.003 mV in the last 50 ms (410.7 mV). The
row ``function`` asks for this at every corner.

Rows: ``retention_vddp`` (VDDP where the 200 ns start, at most 600 mV) and ``wake_wl`` (the
highest word-line voltage during wake, at most 100 mV), at every corner with ``function``:
in the CI run of 2026-12-26 06:30 UTC VDDP 91.6 to 416.6 mV (fs_hot, ss_cold), the word line
3.15 to 6.28 mV (sf_cold, ff_hot), 512 of 512 bits at all five corners (those runs judged the
two rows at tt; they hold every corner from the next run on).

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

Crossings of the ranges
-----------------------

The specification asks each block's shortest bench to run once, outside CI, at crossings of its
ranges that no sign-off corner holds. ``make crossings`` (sweeps/crossings.toml) runs the
bitcell's margin benches, the column's bench (column_rw) and the sense amplifier's offset bench
(sa_offset) at nine crossings: slow and cold at 1.08 V, fast and hot at 1.08 V (with either end of
the passives), fast and cold at 1.32 V, typical with the passives at wcs and at bcs, and the
sign-off corners ff_hot, sf_cold and fs_hot with their passives flipped. The run of
2026-12-26 00:10 UTC (extracted bitcell and column) met every row there: rnm 139.6 mV at worst
(fs_hot_bcs), wm 275.0 mV (sf_cold_bcs), hnm 307.5 mV (fs_hot_bcs), column_rw 8 of 8 bits at all
nine, nominal offset -0.41 to 1.31 mV; the offset's sigma over 30 samples reached 15.8 mV at
ss_cold_bcs and fs_hot_bcs, 0.35 mV above the 15.45 mV at ff_hot that the goal sense_margin takes.
The table with every figure and the command is in the document "Crossings of the ranges",
section Results.
The whole-macro benches ran there too (``make crossings-macro``, 2026-12-26 04:34 to 06:13 UTC,
extracted column of the first drawn bitcell): the access bench at seven crossings, every row met
(t_access 1.339 to 3.063 ns, split at least 320.0 mV, need-to-SAE at least 0.2468 ns, write to
precharge at least 0.0459 ns at ff_cold_highv, 96 of 96 bits), and the function bench at
ff_hot_lowv and ff_cold_highv, 512 of 512 bits, wake-up 45.34 and 45.23 ns. Not run there: the
access bench at tt_bcs and ff_hot_lowv_wcs (they flip only the kit's capacitor corner, which
scales the periphery's estimated wire loads and moved the access time by under 0.4 % where it
was run), the function bench at the other seven crossings (about 45 minutes a run), the power
bench and the design-review decks (rows at tt only); the same document, section "The whole-macro
benches", gives the reasons.
