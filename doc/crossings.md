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

Not run at the crossings: the whole-macro benches (function, access, power).
