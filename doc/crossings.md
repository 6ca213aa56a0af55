# Crossings of the ranges

The specification asks each block's shortest bench to run once, outside CI, at the crossings
that its ranges (supply 1.08 to 1.32 V, -40 to 125 C, the kit's MOS and passive corners) allow
and that none of the five sign-off corners holds. `make crossings` (sweeps/crossings.toml) runs
them. The run recorded here, 2026-12-26 00:10 to 00:46 UTC:

    export PDK_ROOT=/opt/pdk; make crossings JOBS=2

which runs `signoff sim sweeps/crossings.toml read_margin write_margin hold_margin column_rw
sa_offset --corner ss_cold_bcs,ff_hot_lowv,ff_hot_lowv_wcs,ff_cold_highv,tt_wcs,tt_bcs,ff_hot_wcs,sf_cold_bcs,fs_hot_bcs
-j 2 --out build/crossings`. The bitcell and the column are their netlists extracted by Magic
(C only), as in signoff/cupram.toml; the kit's standard cells are their SPICE netlists. Every
bench runs at the crossing's own supply (the sign-off rows of the column and the offset hold
1.08 V at every corner; here ff_cold_highv and ff_hot_wcs run at 1.32 V and tt_* at 1.2 V).

## Crossings

| crossing | MOS | VDD (V) | temp (C) | passives (res, cap, hbt) | what it crosses |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 | -40 | bcs | slow and cold at the low supply, passives against it |
| ff_hot_lowv | ff | 1.08 | 125 | bcs | fast and hot at the low supply |
| ff_hot_lowv_wcs | ff | 1.08 | 125 | wcs | the same, passives against it |
| ff_cold_highv | ff | 1.32 | -40 | bcs | fast and cold at the high supply |
| tt_wcs | tt | 1.2 | 27 | wcs | passives at one end, typical MOS |
| tt_bcs | tt | 1.2 | 27 | bcs | passives at the other end |
| ff_hot_wcs | ff | 1.32 | 125 | wcs | the sign-off ff_hot with its passives flipped |
| sf_cold_bcs | sf | 1.08 | -40 | bcs | the sign-off sf_cold with its passives flipped |
| fs_hot_bcs | fs | 1.08 | 125 | bcs | the sign-off fs_hot with its passives flipped |

## Results

Margins of the nominal cell (no mismatch; the limit is the mean - 4 sigma row's, held here by
the nominal figure, a weaker test than the sign-off rows), the column's bench (four flipping
writes and four reads at the near and far rows: 8 bits when all are right) and the sense
amplifier's offset (nominal, limit +-5 mV; sigma of 30 fixed-seed samples, printed, no limit).
All extracted, run above.

| bench | crossing | figure | limit | pass or fail |
|---|---|---|---|---|
| read_margin (rnm) | ss_cold_bcs | 227.8 mV | at least 30 | pass |
| read_margin (rnm) | ff_hot_lowv | 146.9 mV | at least 30 | pass |
| read_margin (rnm) | ff_hot_lowv_wcs | 146.9 mV | at least 30 | pass |
| read_margin (rnm) | ff_cold_highv | 215.0 mV | at least 30 | pass |
| read_margin (rnm) | tt_wcs | 212.2 mV | at least 30 | pass |
| read_margin (rnm) | tt_bcs | 212.2 mV | at least 30 | pass |
| read_margin (rnm) | ff_hot_wcs | 157.3 mV | at least 30 | pass |
| read_margin (rnm) | sf_cold_bcs | 240.9 mV | at least 30 | pass |
| read_margin (rnm) | fs_hot_bcs | 139.6 mV | at least 30 | pass |
| write_margin (wm) | ss_cold_bcs | 310.6 mV | at least 100 | pass |
| write_margin (wm) | ff_hot_lowv | 425.1 mV | at least 100 | pass |
| write_margin (wm) | ff_hot_lowv_wcs | 425.1 mV | at least 100 | pass |
| write_margin (wm) | ff_cold_highv | 486.6 mV | at least 100 | pass |
| write_margin (wm) | tt_wcs | 420.7 mV | at least 100 | pass |
| write_margin (wm) | tt_bcs | 420.7 mV | at least 100 | pass |
| write_margin (wm) | ff_hot_wcs | 553.9 mV | at least 100 | pass |
| write_margin (wm) | sf_cold_bcs | 275.0 mV | at least 100 | pass |
| write_margin (wm) | fs_hot_bcs | 464.0 mV | at least 100 | pass |
| hold_margin (hnm; VDDA) | ss_cold_bcs | 339.5 mV; 752.7 mV | at least 50 | pass |
| hold_margin (hnm; VDDA) | ff_hot_lowv | 323.4 mV; 858.9 mV | at least 50 | pass |
| hold_margin (hnm; VDDA) | ff_hot_lowv_wcs | 323.4 mV; 858.9 mV | at least 50 | pass |
| hold_margin (hnm; VDDA) | ff_cold_highv | 453.0 mV; 1124.5 mV | at least 50 | pass |
| hold_margin (hnm; VDDA) | tt_wcs | 437.4 mV; 1034.0 mV | at least 50 | pass |
| hold_margin (hnm; VDDA) | tt_bcs | 437.4 mV; 1034.0 mV | at least 50 | pass |
| hold_margin (hnm; VDDA) | ff_hot_wcs | 390.3 mV; 1084.6 mV | at least 50 | pass |
| hold_margin (hnm; VDDA) | sf_cold_bcs | 374.8 mV; 875.7 mV | at least 50 | pass |
| hold_margin (hnm; VDDA) | fs_hot_bcs | 307.5 mV; 786.4 mV | at least 50 | pass |
| column_rw (correct_bits) | ss_cold_bcs | 8 bits | 8 | pass |
| column_rw (correct_bits) | ff_hot_lowv | 8 bits | 8 | pass |
| column_rw (correct_bits) | ff_hot_lowv_wcs | 8 bits | 8 | pass |
| column_rw (correct_bits) | ff_cold_highv | 8 bits | 8 | pass |
| column_rw (correct_bits) | tt_wcs | 8 bits | 8 | pass |
| column_rw (correct_bits) | tt_bcs | 8 bits | 8 | pass |
| column_rw (correct_bits) | ff_hot_wcs | 8 bits | 8 | pass |
| column_rw (correct_bits) | sf_cold_bcs | 8 bits | 8 | pass |
| column_rw (correct_bits) | fs_hot_bcs | 8 bits | 8 | pass |
| sa_offset (nominal; sigma) | ss_cold_bcs | 1.31 mV; 15.8 mV | -5 to 5; none | pass |
| sa_offset (nominal; sigma) | ff_hot_lowv | 0.20 mV; 15.5 mV | -5 to 5; none | pass |
| sa_offset (nominal; sigma) | ff_hot_lowv_wcs | 0.19 mV; 15.5 mV | -5 to 5; none | pass |
| sa_offset (nominal; sigma) | ff_cold_highv | -0.40 mV; 15.4 mV | -5 to 5; none | pass |
| sa_offset (nominal; sigma) | tt_wcs | -0.39 mV; 15.6 mV | -5 to 5; none | pass |
| sa_offset (nominal; sigma) | tt_bcs | -0.41 mV; 15.6 mV | -5 to 5; none | pass |
| sa_offset (nominal; sigma) | ff_hot_wcs | 0.10 mV; 15.4 mV | -5 to 5; none | pass |
| sa_offset (nominal; sigma) | sf_cold_bcs | -0.41 mV; 15.5 mV | -5 to 5; none | pass |
| sa_offset (nominal; sigma) | fs_hot_bcs | 0.03 mV; 15.8 mV | -5 to 5; none | pass |

The column's bench also prints the split at SAE and SAE to SO in the reads of 1: the least
split is 915.4 mV and the slowest SAE to SO 343 ps, both at ss_cold_bcs (1.08 V, -40 C); the
reads at ff_cold_highv (1.32 V) take 122 ps. The sense amplifier's offset ranged -35.4 to
+36.3 mV over the 270 samples.

## What the run shows

- Every block works at every crossing and meets every row there; no block was changed.
- The passives move little: the margin benches hold no kit resistor or capacitor (the same
  figures at bcs and wcs); the column's split moves under 1.5 mV with them.
- The offset's sigma at the crossings, 15.4 to 15.8 mV, reaches 0.35 mV above the 15.45 mV
  that the goal sense_margin takes from ff_hot at 125 C (CI of 2026-12-25 19:17 UTC): at
  ss_cold_bcs and fs_hot_bcs, both 15.8 mV. The row's reason (largest at ff_hot 125 C) does not
  hold across the crossings. Four sigma grows by 1.4 mV, against a sense margin of at least
  387 mV over the access bench's nine conditions.
- The hold figures are on the extracted column and bitcell. The same deck on the schematic
  (`signoff sim sweeps/crossings.toml hold_margin --corner tt_wcs,ff_cold_highv --schematic
  -j 2 --out build/crossings_hold_sch`) gives 436.7 mV and 1031.8 mV at tt_wcs and 452.0 mV and
  1121.1 mV at ff_cold_highv, the figures of the earlier schematic run of the margins (design
  review, Crossings of the ranges); the extracted column raises them by under 1 mV of hnm and
  2 to 3 mV of VDDA.
- Time a run (two at a time): read and write margins about 1 s, hold margin 23 to 28 s, the
  column's bench about 70 s, the offset 12 s; the whole command 35 min, 270 of its 324 runs the
  offset's samples.

Not run at the crossings in that run: the whole-macro benches (function, access, power); the
next section has the access and function benches at some of them.

## The whole-macro benches

The blocks that only the whole macro exercises (the control block and its SAE chain, the row
decoder and word-line drivers, the power gate and its wake-up, the output latches, the
sequencer) have as their shortest benches the access bench (six reads: after a write of 1 and
of 0, after an idle cycle of 1 and of 0, first after wake-up, first after RST_N release; the
near and far column) and the function bench (512 bits, retention from the DC point, wake-up).
Both are in the same sweep file (sweeps/crossings.toml, the same nine crossings) with the rows
of the sign-off at the same limits, held at the crossing's own supply and temperature.
`make crossings-macro JOBS=2` runs

    signoff sim sweeps/crossings.toml access --corner ff_cold_highv,ss_cold_bcs,ff_hot_wcs,ff_hot_lowv,tt_wcs,sf_cold_bcs,fs_hot_bcs -j 2 --out build/crossings_access
    signoff sim sweeps/crossings.toml macro_function --corner ff_hot_lowv,ff_cold_highv -j 2 --out build/crossings_function

in that order, one ngspice thread a run, two runs at a time. The run recorded below was made in
parts: the target with its first four access crossings (ff_cold_highv, ss_cold_bcs, ff_hot_wcs,
ff_hot_lowv) and the function bench, then, on the cores the function bench left free, the last
three access crossings one at a time by `signoff sim sweeps/crossings.toml access --corner
tt_wcs -j 1 --out build/crossings_access_tt` (and the same with sf_cold_bcs, fs_hot_bcs and
their own folders), all on 2026-12-26 between 04:34 and 06:13 UTC, on the circuit with PRE_N's
fall after CLKWD (design review DR-9) and the first drawn bitcell (3.85 x 1.465 um; the redrawn
4.55 um2 cell came after and has not run at the crossings). The column is its extracted netlist
(Magic, C only), every other block its schematic, the kit's standard cells their SPICE netlists
(signoff's table calls the rows "met on the schematic" for that reason).

### Which crossings, and why

A run of the access bench takes about 14 minutes and one of the function bench about 50, so
the nine crossings of both (some 530 CPU minutes) do not fit the 250 CPU minutes set aside for
them. The choice:

- The passives. Nothing in the macro's netlists is a kit resistor, diode or HBT: the res and
  hbt corners move nothing. The extracted column is C only, as plain capacitors, which no
  corner moves. The cap corner moves the kit's `cparasitic`, which scales its value by
  cap_cpara (0.9 at bcs, 1.1 at wcs): the estimated wire loads of the top level
  (spice/cupram.spice, 41 of them: the rails VDD, VDDP and VDDA; SLEEP_P, SLEEP_A, WLOFF and
  ISO_N; CLKP, CEN_B, WEN_B, WREQ, CLKDG, DG, DGB, WE (two), PRE_N, SAE, WLEN, STROBE and GLS;
  the registers' outputs AR0 to AR3 and DR0 to DR15) and of the row decoder
  (spice/row_decoder.spice, 9: the predecoded lines PL0 to PL3 and PH0 to PH3, and WLOFF). The bench's 10 fF loads on Q are plain
  capacitors. So a passive corner moves these loads by 20 % end to end, against the column's
  bitlines, which it does not move: the control paths are faster at bcs against a bitline that
  is not, the side that shortens the split at SAE.
- The access bench's rows hold 1.08 V, -40 and 125 C at all five sign-off corners, so for it
  the new MOS, supply and temperature combinations are those at 1.32 V (ff_cold_highv,
  ff_hot_wcs) and 1.2 V (tt_wcs, tt_bcs). ff_hot_lowv is the sign-off's ff_hot at 1.08 V and
  125 C with the same passives (bcs): a condition the access rows already run in CI. It was
  run here all the same, as a check that the sweep reproduces a CI figure, and because the
  write-precharge order after PRE_N's change (Design failures, "Writes: PRE_N falls a few ps
  before the word line and WE") had run at ss_cold and sf_cold alone.
- The function bench runs in CI at the five corners at their own supply and temperature, so
  ff at 125 C and 1.08 V (ff_hot_lowv) and ff at -40 C and 1.32 V (ff_cold_highv) are new for
  it; ss_cold_bcs differs from the sign-off's ss_cold only in the passives.
- Order: the access bench first, at ff_cold_highv and ss_cold_bcs (slow and cold with the
  lighter wire loads: the smallest split), then ff_hot_wcs (1.32 V, 125 C, new for the access
  bench) and ff_hot_lowv; then the function bench at ff_hot_lowv and ff_cold_highv. With the
  budget left (about 60 CPU minutes), the access bench at tt_wcs (1.2 V, 27 C, the last new
  combination for it) and at sf_cold_bcs and fs_hot_bcs (the sign-off's sf_cold and fs_hot with
  the lighter wire loads, the side of the sense race that ss_cold_bcs tried).

### Results

Run 2026-12-26: 04:34 to 04:48 UTC (access, ff_cold_highv and ss_cold_bcs), 04:48 to 05:01 UTC
(access, ff_hot_wcs and ff_hot_lowv) and 05:01 to 05:49 UTC (function, ff_hot_lowv ending 05:42,
and ff_cold_highv), by `make crossings-macro JOBS=2` with the first four access crossings;
05:45 to 05:59 (access, tt_wcs), 05:54 to 06:07 (access, sf_cold_bcs) and 06:01 to 06:13 UTC
(access, fs_hot_bcs) by the single commands above. Extracted column throughout. A run of the
access bench took 12 to 14 minutes, one of the function bench 41 (ff_hot_lowv) and 48 minutes
(ff_cold_highv): about 180 CPU minutes in all.

| bench | crossing | figure | limit | pass or fail |
|---|---|---|---|---|
| access (t_access_ns) | ff_cold_highv | 1.339 ns | at most 4.0 (stretch 3.0) | pass (pass) |
| access (t_access_ns) | ss_cold_bcs | 3.063 ns | at most 4.0 (stretch 3.0) | pass (stretch missed) |
| access (t_access_ns) | ff_hot_wcs | 1.605 ns | at most 4.0 (stretch 3.0) | pass (pass) |
| access (t_access_ns) | ff_hot_lowv | 2.172 ns | at most 4.0 (stretch 3.0) | pass (pass) |
| access (t_access_ns) | tt_wcs | 2.020 ns | at most 4.0 (stretch 3.0) | pass (pass) |
| access (t_access_ns) | sf_cold_bcs | 2.478 ns | at most 4.0 (stretch 3.0) | pass (pass) |
| access (t_access_ns) | fs_hot_bcs | 2.651 ns | at most 4.0 (stretch 3.0) | pass (pass) |
| access (split_mv) | ff_cold_highv | 769.3 mV | at least 90 | pass |
| access (split_mv) | ss_cold_bcs | 320.0 mV | at least 90 | pass |
| access (split_mv) | ff_hot_wcs | 943.7 mV | at least 90 | pass |
| access (split_mv) | ff_hot_lowv | 752.6 mV | at least 90 | pass |
| access (split_mv) | tt_wcs | 633.6 mV | at least 90 | pass |
| access (split_mv) | sf_cold_bcs | 408.6 mV | at least 90 | pass |
| access (split_mv) | fs_hot_bcs | 703.3 mV | at least 90 | pass |
| access (t_need_to_sae_ns) | ff_cold_highv | 0.2484 ns | at least 0.15 | pass |
| access (t_need_to_sae_ns) | ss_cold_bcs | 0.2468 ns | at least 0.15 | pass |
| access (t_need_to_sae_ns) | ff_hot_wcs | 0.4249 ns | at least 0.15 | pass |
| access (t_need_to_sae_ns) | ff_hot_lowv | 0.5014 ns | at least 0.15 | pass |
| access (t_need_to_sae_ns) | tt_wcs | 0.3285 ns | at least 0.15 | pass |
| access (t_need_to_sae_ns) | sf_cold_bcs | 0.2922 ns | at least 0.15 | pass |
| access (t_need_to_sae_ns) | fs_hot_bcs | 0.5020 ns | at least 0.15 | pass |
| access (t_we_wl_to_pre_ns) | ff_cold_highv | 0.0459 ns | at least 0 | pass |
| access (t_we_wl_to_pre_ns) | ss_cold_bcs | 0.0944 ns | at least 0 | pass |
| access (t_we_wl_to_pre_ns) | ff_hot_wcs | 0.0516 ns | at least 0 | pass |
| access (t_we_wl_to_pre_ns) | ff_hot_lowv | 0.0741 ns | at least 0 | pass |
| access (t_we_wl_to_pre_ns) | tt_wcs | 0.0637 ns | at least 0 | pass |
| access (t_we_wl_to_pre_ns) | sf_cold_bcs | 0.0731 ns | at least 0 | pass |
| access (t_we_wl_to_pre_ns) | fs_hot_bcs | 0.0926 ns | at least 0 | pass |
| access (read_bits_correct) | each of the seven | 96 bits | 96 | pass |
| access (wl_pulses_max; so_at_strobe_ok) | each of the seven | 1 pulse; 6 reads | 1; 6 | pass |
| macro_function (correct_bits) | ff_hot_lowv | 512 bits | 512 | pass |
| macro_function (correct_bits) | ff_cold_highv | 512 bits | 512 | pass |
| macro_function (t_wake_ns) | ff_hot_lowv | 45.34 ns | at most 100 | pass |
| macro_function (t_wake_ns) | ff_cold_highv | 45.23 ns | at most 100 | pass |
| macro_function (vret_mv) | ff_hot_lowv | 857.4 mV | none (printed) | printed |
| macro_function (vret_mv) | ff_cold_highv | 1141.6 mV | none (printed) | printed |
| macro_function (vddp_ret_mv) | ff_hot_lowv | 151.3 mV | at most 600 | pass |
| macro_function (vddp_ret_mv) | ff_cold_highv | 381.5 mV | at most 600 | pass |
| macro_function (wl_wake_max_mv) | ff_hot_lowv | 9.72 mV | at most 100 | pass |
| macro_function (wl_wake_max_mv) | ff_cold_highv | 8.14 mV | at most 100 | pass |

The access bench also printed: CLK to SAE at most 1.044 ns (ff_cold_highv), 2.266 ns
(ss_cold_bcs), 1.296 ns (ff_hot_wcs), 1.730 ns (ff_hot_lowv), 1.554 ns (tt_wcs), 1.880 ns
(sf_cold_bcs) and 2.061 ns (fs_hot_bcs); WLEN to the word line at most 0.253, 0.622, 0.279,
0.388, 0.391, 0.485 and 0.504 ns in the same order; the droop of VDDP under VDD before the PD
pulse 38.1, 34.1, 40.9, 29.9, 33.5, 23.7 and 37.5 mV. At each of the seven the slowest read is
the first after wake-up and the smallest split the read of 1 after RST_N release.

### What the whole-macro run shows

- The access bench meets every row at the seven crossings it ran at; no block was changed.
- ff_hot_lowv reproduces the sign-off's ff_hot at 1.08 V and 125 C: 2.1715 ns against 2.170 ns
  in CI of 2026-12-26 01:30 UTC (on the circuit before PRE_N's change, which left access
  times alone). Its write-precharge order, 0.0741 ns, is the first figure of that row at ff_hot
  125 C on the present circuit.
- The passives at bcs under slow and cold (ss_cold_bcs) make the read 12 ps faster than the
  sign-off's ss_cold at -40 C (3.063 against 3.075 ns in CI) and leave the split (320.0 mV) and
  the time from the far split at 90 mV to SAE (0.2468 ns) above the least over CI's ten
  conditions (314.0 mV, 0.242 ns): lighter wire loads do not tip the sense race. The same holds
  at sf_cold_bcs (-40 C) and fs_hot_bcs (125 C): 2.478 against 2.487 ns and 2.651 against
  2.661 ns in CI, 9 and 10 ps faster. So the cap corner moves the access time by under 0.4 %.
- At 1.32 V the write-precharge order is smallest: 0.0459 ns at ff_cold_highv and 0.0516 ns at
  ff_hot_wcs, against 0.0741 to 0.0944 ns at 1.08 V: it holds, by 46 ps at the least.
- Read by eye (benches/plot_access.py on ff_cold_highv's waves, first read after wake-up, not
  kept): CLK, WLEN, the word line, SAE, STROBE, SO15 and Q15 in order, the word line falling
  once SAE fires, the low bitline of both columns down to about 0.12 V and the high one about
  50 mV above the 1.32 V supply after SAE, as in the plot of sf_cold at 1.08 V (doc/access_read.png).
- The function bench reads all 512 bits right at ff_hot_lowv and ff_cold_highv and wakes in
  45.2 to 45.3 ns, as at the five sign-off corners (45.25 to 45.55 ns, CI of 2026-12-26
  01:30 UTC). VDDA and VDDP had settled when the 200 ns of retention began: their change over
  the last 0.5 ms of the settling was 0 and 0 mV (ff_hot_lowv), 0 and 0.0002 mV (ff_cold_highv).
  The wake's peak current from VDD (i_wake_peak_ma, printed, no row) was 2.30 mA at
  ff_hot_lowv and 4.31 mA at ff_cold_highv.
- VDDA at the whole macro's retention point against the hold bench's DC retention VDDA (one
  bitcell, the table above): 857.4 against 858.9 mV at ff_hot_lowv, 1141.6 against 1124.5 mV at
  ff_cold_highv, where the macro's periphery and array hold VDDA 17 mV higher than the lone cell.
  The hold bench judges the margin at its own, lower VDDA (hnm 453.0 mV there).
- Read by eye (ff_hot_lowv's waves, phase 2, not kept): VDDA at 857 mV and VDDP at 151 mV flat
  from about 5 us into the settling; after PD falls VDDA is back at 1.08 V within a few ns, VDDP
  within about 25 ns, READY rises at 45.3 ns and the reads' Q follow; the word lines' largest
  excursion, 9.7 mV, is at PD's fall.

Not run at the crossings: the access bench at tt_bcs (tt_wcs with the passives flipped, which
move the access time by under 0.4 % at the three corners tried) and ff_hot_lowv_wcs (ff_hot_lowv,
a CI condition, with the passives flipped); the function
bench at the seven crossings other than ff_hot_lowv and ff_cold_highv (ss_cold_bcs differs from the sign-off's ss_cold only in the
estimated wire loads, 0.9 against 1.1 times their typical value; the others are the sign-off's
corners or ff_hot_lowv with the passives flipped, or 1.2 V at 27 C); the power bench (a row at tt alone and a stretch row at ff_hot) and
the design-review decks (entry_edge, reset_write, reset_admit), whose rows hold at tt alone.
