# cupram bitcell sizing

The flow of the architecture's section 4 (Sizing flow), as it was run. Every figure below names
the run that made it; `sizing/result.toml` (written by `make size`) holds them all with more digits.

## Flow

`make size` (`python3 -m sizing.size_bitcell`, `SIZING_JOBS=3`):

1. **Design of experiments** (`sizing/doe.py`): six variables, W and L of the pull-up, pull-down
   and pass gate, in log space over the box wpu 0.15-0.30, lpu 0.13-0.30, wpd 0.15-0.60,
   lpd 0.13-0.20, wpg 0.15-0.40, lpg 0.13-0.25 um (lower ends: the kit's minimum W and L).
   Fitting set: the 2^(6-1) half fraction of the box's corners, its centre and a 150-point Latin
   hypercube (183 designs). Verification set: a 40-point Latin hypercube in the inner 80 % of the
   box, interior, sharing no point with the fitting set (checked).
2. **Samples** (`sizing/sample.py`): all 223 designs at ss_cold, sf_cold, ff_hot and fs_hot (the
   constrained corners) and tt (for the prediction there only), all at 1.08 V; read current also
   at ss and sf, 125 C. Figures, by the same definitions as the sign-off benches:
   - rnm: read butterfly (WL on, bitlines at VDD), largest square of the smaller lobe;
   - wm: bitline trip voltage, the lower of the two sides under mismatch;
   - hnm: hold butterfly at that design's DC retention VDDA (vret), which comes from the power
     gate in retention feeding an equivalent of the hold bench's array (one column, 16-fold),
     reached by continuation: written states forced, released, then the array header off;
   - iread: cell current into the bitline with WL on.
   Read and hold butterflies run many designs in one deck; the write trip and the retention
   point run one design a deck (Design failures: batched, one cell's flip or one design's
   convergence trouble moved the others). One CSV, `build/sizing/samples.csv`, read back (and
   refused when missing, empty or garbled) before fitting.
3. **Models** (`sizing/posy.py`, Daems et al. section 3.2): each figure at each condition as
   y = 1 / f(x), f a posynomial of a fixed template (a constant, x_i^a for a in -1, -0.5, 0.5, 1,
   and x_i^a x_j^b for a, b in -0.5, 0.5: 85 terms, constant real exponents), coefficients
   fitted directly by non-negative least squares on the relative error. y >= t is then
   t f(x) <= 1, a posynomial constraint. Quality as in their section 3.3, in percent of the
   sampled range of y: q_oc (fitting points, RMS), q_tc (verification points, RMS), q_wc
   (verification points, largest).
4. **Sigma**: a Pelgrom area term, root-sum-square over the six devices with the kit's VTH and
   mobility coefficients (3.9 and 2.2 mV um, 0.5 and 0.33 % um), times kappa, one factor per
   margin and corner from a 30-sample mismatch run at the GP's optimum (seed 1001), repeated at
   each new optimum (at most four GPs).
5. **GP** (`sizing/gp.py`): minimise the cell-area estimate (0.9 + wpd + wpg + wpu)(1.6 + lpd +
   lpg + lpu) um^2 in log variables with scipy (SLSQP on the logs of the posynomials, so the
   local optimum is the global one), subject to model mean - 4 sigma >= target at each of the
   four sampled corners, target = limit + q_wc (mV) + 2 standard errors of a 30-sample
   mean - 4 s (0.556 sigma each), and read current >= 10 uA + q_wc at ss_cold, sf_cold, ff_hot,
   fs_hot, ss_hot and sf_hot. If no size met every target, the flow would write the sizes that
   minimise the worst constraint and, under [unmet], each target that no size meets alone with
   its best figure; that did not happen.
6. **Check**: the optimum rounded up to the 5 nm grid, 30 mismatch samples of their own (seed
   2002) at all five corners, beside the models' prediction there.

## Result

Run: `python3 -m sizing.size_bitcell --samples build/sizing/samples.csv` (2026-12-25 07:13 UTC,
4.7 min with 3 ngspice at once), on the samples of the `make size` run of 06:21 UTC, whose
sampling (223 designs, 5 corners and 2 read-current conditions) took 6.9 min and which then
stopped on a float conversion in the area function (fixed); `make size` end to end is thus about
12 min, not timed in one run. An earlier identical run on the same samples (06:30 UTC, check seed
1001) gave the same sizes. Sizes (um), in `xschem/bitcell.sch`:

| device | W | L | note |
|---|---|---|---|
| MPU1, MPU2 (pull-up) | 0.150 | 0.130 | both at the kit minimum |
| MPD1, MPD2 (pull-down) | 0.185 | 0.130 | L at the kit minimum |
| MPG1, MPG2 (pass gate) | 0.150 | 0.145 | W at the kit minimum |

Area estimate 2.78 um^2 (the GP's objective, not a layout). Active constraints at the optimum:
**rnm at ff_hot** and **wm at sf_cold** (g = 1); next is rnm at fs_hot (g = 0.977). Every hold
margin and every read current is far from its target (g 0.24 to 0.58). The four GP iterations
(kappa from each optimum's mismatch run) moved the pull-down width and pass-gate length against
each other (0.150/0.170, 0.217/0.130, 0.176/0.152 um) and stopped at the cap of four with a
move above 2 %; the result is the fifth GP, on the last kappa.

**Drawn area.** The cell drawn with these sizes (`layout/bitcell.tcl`, `make layout`; kit DRC
clean and LVS-matched by `signoff run signoff/column.toml --only drc,lvs`, run of 2026-12-26
04:54 UTC) takes 3.94 um x 1.155 um = 4.55 um^2 in the array (its abutment box: row edge to
row edge, column edge to column edge), 1.64 times the GP's estimate of 2.78 um^2 for the same
sizes: the estimate was 39 % short. signoff's figure bitcell.area_um2 is 7.59 um^2, the
standalone cell's bounding box, which also counts the halves of the contacts and ties that it
shares with its neighbours (above, below and in the next column) and the n-well's reach below
the lower edge. The first drawn cell was 3.85 um x
1.465 um = 5.64 um^2 (2.03 times the estimate, bitcell.area_um2 8.10); the redraw took 21 %
off the height and added 2 % to the width, 19 % off the area.

What sets the drawn cell (IHP SG13G2 layout rules; the plan in `layout/bitcell.tcl`):
- Height, 1.155 um, is the N strip's minimum: half a VSS cut, 0.14 um to the pull-down gate
  (Cnt.c 0.07 + Gat.d 0.07 where the 0.185 um strip widens to 0.30 for a cut), L 0.13, 0.14, the
  Q cut 0.16, 0.14, L 0.145, 0.14, half a BL cut. The first cell was 0.31 um taller because the
  cross-coupling crossed in poly over the top of the P strips, a band of Gat.d + Gat.a + Gat.b
  under the word line; it now crosses in Metal1 between the P strips (the right gate rises to a
  pad above the left gate's), and each pass gate's word-line poly is contacted at the side edge
  beside it, so no poly crosses the middle above the P strips.
- Width, 3.94 um, from each side edge in: the substrate tie (VSS), which has to stay in the cell
  (without it the cell alone fails LVS: its NMOS bodies are an untied substrate), straddles the
  side edge and is shared with the next column and the row below; it is 0.30 um wide (the least
  around a cut) and 0.64 um tall, so that its pSD (0.36 x 0.70 um) meets pSD.k (0.25 um^2), and
  that pSD keeps 0.30 um from the pull-down gate (pSD.j): the N strip runs from 0.365 to 0.665;
  0.31 um to the n-well and 0.31 on to the P strip (NW.d, NW.c); the P strip's contact region
  0.30; the middle, 0.77 um, holds the two gate pads of the crossing (Cnt.a + 2 Cnt.d, Gat.b,
  Gat.a, Gat.d, and M1.b between the two nets' Metal1). The 0.9 um p-well margins of the first
  cell are gone: the n-well is one stripe down the column, 0.975 um inside each side edge, and
  the n-well tie is abutted to the pull-ups' sources (0.30 from their gates, pSD.i), so nothing
  in the middle is there for the tie.
- The estimate's (0.9 + sum W)(1.6 + sum L) = 1.385 x 2.005 um has its height term larger than
  the drawn height and its width term a third of the drawn width: the transistors' own W and L
  are a small part of either dimension, which contacts, gate-to-contact spacing, the wells'
  0.62 um between N and P, the tie's pSD and the crossing set. Its constants were never fitted
  to a layout.

Targets (mV) at the optimum (`sizing/result.toml` [targets]):

| target | limit | q_wc | 2 SE | target | model mean - 4 sigma |
|---|---|---|---|---|---|
| rnm ff_hot | 30 | 30.5 | 17.3 | 77.8 | 77.8 (active) |
| rnm fs_hot | 30 | 25.8 | 17.0 | 72.7 | 75.9 |
| rnm ss_cold | 30 | 10.7 | 16.4 | 57.1 | 178.6 |
| rnm sf_cold | 30 | 11.8 | 16.9 | 58.7 | 184.9 |
| wm sf_cold | 100 | 30.5 | 28.9 | 159.4 | 159.4 (active) |
| wm ss_cold | 100 | 17.6 | 27.9 | 145.5 | 195.2 |
| wm ff_hot | 100 | 28.4 | 28.3 | 156.7 | 295.1 |
| wm fs_hot | 100 | 21.6 | 26.5 | 148.1 | 338.0 |
| hnm (all four) | 50 | 3.0-4.8 | 7.6-10.5 | 62-64 | 265-367 |

### Fit quality (percent of the sampled range; q_wc also in mV)

| figure | corner | terms | q_oc | q_tc | q_wc | range | q_wc (mV, uA) | dropped |
|---|---|---|---|---|---|---|---|---|
| rnm | ss_cold | 8 | 5.41 | 3.56 | 7.35 | 146 | 10.7 | 0 |
| rnm | sf_cold | 7 | 5.37 | 3.72 | 7.75 | 153 | 11.8 | 0 |
| rnm | ff_hot | 6 | 9.01 | 5.70 | 15.00 | 203 | 30.5 | 1 |
| rnm | fs_hot | 6 | 8.72 | 5.36 | 13.59 | 190 | 25.8 | 1 |
| rnm | tt | 10 | 4.99 | 2.73 | 6.05 | 185 | 11.2 | 0 |
| wm | ss_cold | 8 | 4.48 | 2.30 | 5.60 | 314 | 17.6 | 0 |
| wm | sf_cold | 6 | 5.25 | 3.06 | 8.36 | 365 | 30.5 | 0 |
| wm | ff_hot | 9 | 5.29 | 2.59 | 5.77 | 492 | 28.4 | 1 |
| wm | fs_hot | 9 | 4.68 | 2.20 | 5.52 | 391 | 21.6 | 1 |
| wm | tt | 10 | 4.43 | 2.31 | 5.74 | 364 | 20.9 | 0 |
| hnm | ss_cold | 13 | 4.45 | 2.77 | 6.65 | 71 | 4.7 | 0 |
| hnm | sf_cold | 14 | 6.38 | 4.90 | 9.91 | 30 | 3.0 | 0 |
| hnm | ff_hot | 12 | 2.94 | 2.19 | 4.84 | 100 | 4.8 | 0 |
| hnm | fs_hot | 15 | 1.91 | 1.44 | 4.58 | 99 | 4.5 | 0 |
| hnm | tt | 14 | 2.48 | 1.97 | 3.81 | 88 | 3.4 | 0 |
| iread | ss_cold | 6 | 5.66 | 3.83 | 9.15 | 37 | 3.4 | 0 |
| iread | sf_cold | 7 | 5.71 | 3.91 | 9.24 | 41 | 3.8 | 0 |
| iread | ff_hot | 5 | 4.63 | 2.04 | 4.22 | 70 | 3.0 | 0 |
| iread | fs_hot | 5 | 4.69 | 2.06 | 4.36 | 65 | 2.8 | 0 |
| iread | ss_hot | 5 | 5.28 | 2.96 | 6.70 | 35 | 2.3 | 0 |
| iread | sf_hot | 5 | 5.21 | 2.96 | 6.51 | 38 | 2.5 | 0 |
| iread | tt | 6 | 5.48 | 3.70 | 8.31 | 43 | 3.6 | 0 |

The read margin at the fast-hot corners is the worst fit (q_wc 13.6 to 15 %, 26 to 30 mV): the
template follows a margin that closes towards the box's read-unstable corner poorly, and that
error is carried into the target in full. The one dropped design at ff_hot and fs_hot is a
read-unstable fitting point (its read butterfly closed, and the cell flips as the word line
rises, so it has no write trip either).

### Check of the sized cell (`make size`, 30 samples, seed 2002, 1.08 V)

| corner | figure | predicted mean | predicted sigma | predicted m - 4s | checked mean | checked sigma | checked m - 4s | limit |
|---|---|---|---|---|---|---|---|---|
| tt | rnm | 206.9 | 15.1 | 146.4 | 187.1 | 11.1 | 142.8 | 30 |
| tt | wm | 347.8 | 25.2 | 246.8 | 350.5 | 23.2 | 257.7 | 100 |
| tt | hnm | 400.1 | 6.9 | 372.5 | 403.3 | 7.8 | 372.1 | 50 |
| ss_cold | rnm | 237.5 | 14.6 | 179.0 | 216.7 | 11.4 | 171.1 | 30 |
| ss_cold | wm | 297.0 | 24.9 | 197.2 | 296.6 | 23.7 | 201.6 | 100 |
| ss_cold | hnm | 377.1 | 6.8 | 350.1 | 374.6 | 7.4 | 345.1 | 50 |
| ff_hot | rnm | 140.3 | 15.5 | 78.4 | 135.1 | 11.1 | 90.5 | 30 |
| ff_hot | wm | 397.1 | 25.3 | 296.0 | 412.1 | 23.5 | 318.0 | 100 |
| ff_hot | hnm | 321.4 | 7.0 | 293.2 | 313.7 | 9.4 | 276.1 | 50 |
| sf_cold | rnm | 245.5 | 15.1 | 185.2 | 229.7 | 11.4 | 184.1 | 30 |
| sf_cold | wm | 264.3 | 25.8 | 161.1 | 261.3 | 23.5 | 167.3 | 100 |
| sf_cold | hnm | 404.9 | 9.3 | 367.5 | 393.9 | 9.7 | 355.0 | 50 |
| fs_hot | rnm | 137.1 | 15.2 | 76.5 | 128.2 | 11.0 | 84.1 | 30 |
| fs_hot | wm | 434.3 | 23.7 | 339.5 | 451.3 | 22.5 | 361.1 | 100 |
| fs_hot | hnm | 298.7 | 8.5 | 264.7 | 298.9 | 9.5 | 260.9 | 50 |

Every margin meets its limit at every corner (misses: none). Mean DC retention VDDA of the samples (mV): tt 960, ss_cold 843, ff_hot 858, sf_cold 934, fs_hot 785.

## Agreement of the sampler with the sign-off benches

`python3 -m sizing.agree CORNER` runs the three margin benches as they are (benches/read_margin.sp,
write_margin.sp, hold_margin.sp, with their post steps) and the sampler on the netlisted sizes,
both at the corner's nominal models and 1.08 V, and fails beyond 2 mV:

| corner | rnm bench / sampler | wm | hnm | vret |
|---|---|---|---|---|
| tt | 198.461 / 198.461 | 364.614 / 364.614 | 411.927 / 411.768 | 958.524 / 958.572 |
| fs_hot | 139.626 / 139.626 | 463.983 / 463.983 | 306.521 / 306.634 | 783.752 / 783.752 |

(hold bench in its one-sweep form, Design failures; wall time 45 s at tt, 23 s at fs_hot, one
core each.)

## Sign-off benches with mismatch

`signoff sim signoff/cupram.toml BENCH --corner C --samples 30 -j 3 --out /tmp/...` (sign-off's
own seeds 1 to 30, one sample a run, the schematic of the sized cell):

| bench | corner | samples | mean | sigma | mean - 4 sigma | limit | wall time |
|---|---|---|---|---|---|---|---|
| read_margin (rnm_mv) | tt | 30 | 186.67 | 10.65 | 144.07 | 30 | 37 s (-j 1) |
| write_margin (wm_mv) | tt | 30 | 353.06 | 27.64 | 242.50 | 100 | 14 s |
| read_margin (rnm_mv) | fs_hot | 30 | 128.34 | 10.96 | 84.51 | 30 | 36 s with wm (-j 2) |
| write_margin (wm_mv) | fs_hot | 30 | 454.08 | 26.56 | 347.86 | 100 | (same run) |
| hold_margin (hnm_mv) | fs_hot | 30 | 294.49 | 8.54 | 260.31 | 50 | 8 min 45 s |
| read_margin (rnm_mv) | ss_cold | 30 | 215.01 | 10.36 | 173.56 | 30 | 23 s with wm (-j 3) |
| write_margin (wm_mv) | ss_cold | 30 | 299.06 | 27.26 | 190.01 | 100 | (same run) |
| hold_margin (hnm_mv) | tt | 15 of 30 | 395.33 | 4.62 | 376.84 | 50 | stopped after 12.5 min |

The hold run is not a sign-off figure: it was stopped with 15 samples done (samples 1 to 18
but 5, 15 and 17, which were still running after 5 to 11 minutes; Design failures, "Hold
bench"). Each finished sample printed vret_mv (907 to 950 mV, mean 939 mV) and hnm_mv. A first
run of the bench in its earlier two-sweep form gave, on its seven finished samples, the same
hnm to 0.2 mV. At fs_hot all 30 samples ran (vret_mv 760.8 to 786.0, sigma 5.8 mV), one of
them (sample 24) for about 5 minutes.

The sign-off sigma of rnm at tt (10.65 mV) is close to the sampler's check (11.1 mV, seed
2002) and lower than the kappa runs' (15.1 mV, seed 1001, on which the GP's sigma rests): 30
samples give sigma to about 13 %, and a 200-sample run of the sampler's read deck at tt (seed
4242) gave 14.3 mV, so the GP's sigma is the larger of the draws.

## Not run

- The sign-off hold bench with mismatch at tt to the end (stopped at 15 of 30 samples; stalls,
  Design failures) and at ss_cold, sf_cold and ff_hot; the read and write benches at sf_cold
  and ff_hot.
- `sizing.agree` at ss_cold, sf_cold and ff_hot.
- No extracted cell: every figure here is on the schematic (`build/xschem/bitcell.spice`); the
  drawn cell's extracted netlist (`signoff extract signoff/column.toml bitcell`) has not been
  run through the margin benches here.
- The GP's objective is its area estimate; the drawn area (above) is not fed back into it.
- The GP iterations stopped at their cap of four GPs with the last move above 2 % (see Result).
