# cupram

cupram is a 16-word by 16-bit single-port 6T SRAM hard macro for IHP SG13G2 (sg13_lv MOS
only), with a retention mode that keeps the data at a lowered array voltage from -40 to 125 C
and wakes in under 100 ns. It holds register and state storage; its main figure is read access
time. The bitcell is sized by posynomial models fitted to ngspice samples and a geometric
program (`sizing/`). The bit column (16 cells, precharge, write driver, sense amplifier) and the
bitcell are drawn in Magic Tcl (`layout/`); the macro's sign-off runs simulate their extracted
netlists (capacitance only) in all 16 columns, and every other block as its schematic. Each
figure below says which view made it.

## Block diagram

```
  CLK RST_N PD            CEN WEN A[3:0] D[15:0]
    |   |   |                    |
 +--v---v---v---------+  ACT  +--v--------------------+
 | sequencer (VDD)    |------>| input registers:      |  6 kit flops (CEN, WEN, A) and 16 data
 | rtl/cupram_seq.sv  |       | control, SAE delay    |  latches on VDDP; EN = ACT_R & CE_R at the
 |                    |       | from WLEN             |  launching edge; SAE chain in reads only
 +--+-----+------+----+       +--+---------------+----+
    |     |      | WLOFF, ISO_N  | A, WLEN       | PRE_N, WE, D, SAE
    |     |      +-------------->v               v
    |     |             +--------------+  +-------------------------------------+
    | SLEEP_P/T/A       | row decoder, |  | array: 16 columns of 16 bitcells,   |
    v     |             | WL drivers   |->| precharge, write driver, sense amp  |
 +-----------+          | (VDDP)       |WL| cells on VDDA, periphery on VDDP    |
 | power gate|          +--------------+  +------------------+------------------+
 | HP, HPT   |--VDDP                                         | SO[15:0], STROBE
 | HA, DR    |--VDDA                        +----------------v-----------------+
 +-----------+          ISO_N, RST_N ------>| output latch (VDD), STROBE-gated   |--> Q[15:0]
       |                READY <-- sequencer +------------------------------------+
      VDD
```

Three rails: VDD (always on: sequencer, output latches, power-gate drivers), VDDP (periphery,
behind the main header HP and the trickle header HPT) and VDDA (array, behind header HA in
parallel with the retention diode DR).

## Results

Views: **extracted** = the drawn bitcell and column (Magic, capacitance only) in every column of
the array and in the margin benches, the rest schematic; **schematic** = xschem leaves and SPICE
upper levels with estimated wire loads. The figures in the table come from the CI run on a clean
clone of 2026-12-26 01:30 UTC ("CI 01:30": `.ci/run`, `signoff run signoff/cupram.toml` at every
corner the rows ask for, every whole-macro deck at reltol 1e-4). Figures from single runs name
their command.

| row (specification) | limit | figure | view, run |
|---|---|---|---|
| function_typical: checkerboard, read, inverse, 200 ns retention from the DC point, wake, read back | 512 bits | **512** at tt | extracted, CI 01:30 |
| function, every corner | 512 bits | **512** at tt, ss_cold, ff_hot, sf_cold, fs_hot | extracted, CI 01:30 |
| wake_up: PD falling to READY | 100 ns | **45.25 to 45.55 ns** at the five corners | extracted, CI 01:30 |
| wake_wl (own, DR-4): highest word line during wake, tt | 100 mV | 5.7 mV (5.6 to 10.9 mV at the five corners) | extracted, CI 01:30 |
| retention_vddp (own): VDDP where the 200 ns of retention start, tt | 600 mV | 295.1 mV (61.7 to 576.5 mV at the five corners; ss_cold still falling, `signoff/pending` retention_settling) | extracted, CI 01:30 |
| access_time, CLK to Q, 1.08 V, -40 and 125 C, worst of six read histories at the near and far column | 4.0 ns | **met**: ff_hot 1.995 / 2.170, fs_hot 2.492 / 2.661, sf_cold 2.487 / 2.639, tt 2.486 / 2.637, ss_cold 3.075 / **3.244 ns** (-40 / 125 C) | extracted, CI 01:30 |
| active_current, 50 MHz alternating read and write, tt | 120 uA | **115.66 uA** (first circuit 157.5; 134.99 before the energy steps, CI of 2026-12-25 19:17) | extracted, CI 01:30 |
| retention_current, tt | 150 nA | 18.03 nA | extracted, CI 01:30 |
| read noise margin, mean - 4 sigma, 1.08 V | 30 mV | 136.2 (tt), 165.7 (ss_cold), 84.3 (ff_hot), 177.3 (sf_cold), 78.1 (fs_hot) mV; sigma 12.1 to 12.5 mV | extracted cell, 30 samples, CI 01:30 |
| write margin (bitline trip), mean - 4 sigma, 1.08 V | 100 mV | 271.3 (tt), 216.0 (ss_cold), 328.2 (ff_hot), 179.8 (sf_cold), 373.1 (fs_hot) mV; sigma 20.7 to 22.2 mV | extracted cell, 30 samples, CI 01:30 |
| hold noise margin at the DC retention VDDA (1.08 V), mean - 4 sigma | 50 mV | 361.6 (tt), 298.1 (ss_cold), 283.9 (ff_hot), 330.4 (sf_cold), 262.2 (fs_hot) mV; sigma 6.4 to 9.4 mV | extracted cell, 30 samples, CI 01:30 |
| sense rows (own, DR-13 to DR-16), access bench, ten conditions | | split at SAE at least 314.0 mV (limit 90); far split at 90 mV to SAE at least 0.242 ns (limit 0.15); 96 of 96 bits; one word-line pulse a read; SO right at STROBE in 6 of 6 reads | extracted, CI 01:30 |
| sense_margin (own goal): split x (1 - 4 sigma/mean of I_read) - 4 sigma of SA offset | 30 mV | 154.3 mV (314.0 x (1 - 4 x 0.0780) - 4 x 15.45) | extracted, CI 01:30 |
| write_precharge_order (own, DR-9): word line and WE fall before PRE_N in a write | 0 ns | met at ss_cold and sf_cold, 1.08 V, -40 and 125 C: 0.0655 to 0.0933 ns (PRE_N's fall two gate delays after CLKW); the other six conditions not yet run on this circuit (0.0018 to 0.0170 ns before the change, CI 01:30) | extracted, `signoff sim signoff/cupram.toml access --corner ss_cold,sf_cold` 04:18 |
| sa_offset_sigma, iread_sigma_rel (own, for sense_margin) | | 15.45 mV (ff_hot 125 C), 0.0780 (ss_cold -40 C) | extracted, 30 samples, CI 01:30 |
| sa_offset_nominal (own, the planted fault's row) | +-5 mV | -0.41 to 1.25 mV at the five corners | extracted, CI 01:30 |
| entry_edge, reset_write, reset_admit (own, DR-5, DR-6, reset): bits read back, tt | all | 16/16 (entry_edge), 256/256 (reset_write), 16/16 (reset_admit) | extracted, CI 01:30 |

Stretch rows (they gate nothing): access_time_3ns missed at ss_cold (3.075 ns at -40 C, 3.244 ns
at 125 C), met at the other eight conditions; retention_current_hot 4960.3 nA at ff_hot against
2000 nA (design review R7, not started); both extracted, CI 01:30.

The drawn column (`signoff run signoff/column.toml`, CI 01:30): kit DRC clean, LVS match
(column 140 devices and 25 ports, bitcell 6 devices), column_function 8 of 8 at the five corners
on the extracted column at 1.08 V, the planted layout fault caught: SIGNOFF PASS (figures of
the column as it was then). The bitcell has since been redrawn at 3.94 x 1.155 um (4.55 um2 as
pitched, was 3.85 x 1.465 um, 5.64 um2; signoff's bitcell.area_um2 7.59 is its bounding box
with the shared edges), against the GP's 2.78 um2 (doc/sizing.md); the column is 3.94 x 47.40 um
(column.area_um2 203.99), kit DRC clean and LVS-matched (`signoff run signoff/column.toml --only
drc,lvs`, 2026-12-26 04:54 UTC). BL and BLB carry 12.72 and 12.88 fF of wiring (the sum of the
coupling capacitors on each net in signoff's extracted column; 12.70 and 14.44 fF by the same sum
before the redraw). The project's own rule script (`make kit-rules`): LU.b 9.63 um at most
(limit 20), no wide-metal spacing error. `make dr12`: two abutted columns keep DIN and SO one net
a column.

![the drawn column](doc/column.png)

Not built yet: the real-number model, the logic bench, reset test and OpenROAD flow of the
sequencer, the datasheet; they and every unmet figure are listed in `signoff/pending`. The design
review's findings and the runs that answer them are in `doc/design_review.rst`; the bitcell's
sizing run is in `doc/sizing.md`; the sense timing and the energy split in
`doc/sense_and_energy.md`; the crossings of the ranges in `doc/crossings.md`; design failures met
on the way in `doc/failures.md`.

## Set-up and commands

Two commands do all set-up on a fresh machine (Debian, with the machine's EDA tools and the
IHP SG13G2 kit under `$PDK_ROOT`):

    scripts/setup.sh && make macro     # the whole macro at typical (macro_function bench, tt)
    scripts/setup.sh && make test      # the tests: pytest, then signoff on each configuration

`make macro` prints the bench's figures (correct_bits, t_wake_ns, wl_wake_max_mv, vret_mv,
vddp_ret_mv). One run of `macro_function` (the whole macro, about 4000 PSP devices, 1.2 us of
operation, 50 ms of retention and the wake-up with its reads in one transient, at reltol 1e-4)
took 48 to 53 minutes of wall time a corner in CI 01:30 (eight runs sharing the 8 cores) and
46 minutes at tt by hand on a loaded machine.

Other targets: `make` (netlists of every leaf, the synthesised sequencer and the drawn cells'
GDS in build/layout), `make size` (the bitcell's sizing flow, writing `sizing/result.toml`),
`make sim BENCH=access CORNER=ss_cold` (one bench at one corner), `make kit-rules` (LU.b and the
wide-metal spacing on the column's GDS), `make dr12` (two abutted columns extracted),
`make crossings` (the margins, the column's bench and the sense amplifier's offset at nine crossings of the ranges, outside CI; results in `doc/crossings.md`),
`make crossings-macro` (the access bench at seven crossings and the function bench at two, outside CI: every row met, t_access 1.339 to 3.063 ns, 512 of 512 bits; extracted column, 2026-12-26 04:34 to 06:13 UTC, `doc/crossings.md`).

### CI time

The plan budgets CI at 45 minutes on 8 cores (design review DR-11). It is **not met**: the run of
2026-12-26 01:30 UTC (`.ci/run` on a clean clone, empty HOME) took 80 minutes (its last line: SIGNOFF FAIL, on pending rows whose rows it met, since removed from
`signoff/pending`; every row it did not meet is listed there). Every
whole-macro deck runs at reltol 1e-4, the one set of solver options (`benches/macro_options.spice`:
at reltol 1e-3 these decks stopped or, with the truncation test kept at 1e-3's level, gave access
times 2.7 % longer). Wall time a run, with eight runs sharing the 8 cores (signoff's run folders of
CI 01:30):

| bench | runs in CI | minutes a run | CPU minutes |
|---|---|---|---|
| signoff/column.toml whole (DRC, LVS, column_rw at 5 corners, fault) | 1 | about 9 | about 10 |
| macro_function | 5 | 47.9 to 52.8 | 250.5 |
| access (six read histories) | 10 | 11.6 to 18.5 | 151.0 |
| power, tt and ff_hot | 2 | 14.6 to 15.3 | 29.8 |
| entry_edge, reset_write, reset_admit | 3 | 5.3 (reset_admit), 6.0 (entry_edge), 13.6 (reset_write) | 24.9 |
| hold margin (5 corners x 30 samples) | 150 | 0.33 to 0.65 | 73.2 |
| read and write margins (5 corners x 30 samples each) | 300 | 0.01 to 0.03 | 4.1 |
| sa_offset (30 samples at ff_hot, nominal at 5 corners), read_current (30) | 65 | under 0.25 | 6.9 |
| the planted fault's rerun (sa_offset at 5 corners, after its build) | 1 | under 1 | under 2 |

About 555 CPU minutes in all, of which the function bench takes 250: on 8 cores the run cannot
come under about 70 minutes with the function row at every corner at this tolerance. The levers
tried are in the design failures ("Rework of the whole-macro decks, tried and not adopted", "One
set of solver options for the whole-macro decks"); what remains is in `signoff/pending`
(ci_time).

## Sign-off

The project needs `signoff`, an installed sign-off tool: `make test` runs
`signoff run signoff/cupram.toml` after pytest, on every corner and mismatch sample the
locked limits ask for. Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints. The limits are the specification's, locked in
`signoff/cupram.limits.toml` and `signoff/column.limits.toml`; `signoff/column.toml` (kind
analog) signs off the drawn column alone (DRC, LVS, its extracted netlist at every corner).

## Files

- `xschem/` leaf cells (bitcell, precharge, write driver, sense amplifier, predecoder, word-line
  driver, SAE delay, control, output latch, power gate), the reason for every size beside its
  device; `spice/` upper levels (column, array, row decoder, top `cupram.spice`).
- `rtl/cupram_seq.sv` the power-mode sequencer, synthesised by Yosys to kit cells by `make`.
- `sizing/` the sizing flow; `doc/sizing.md` its run.
- `layout/` Magic Tcl scripts of the bitcell and the column (and the two-column DR-12 run);
  `scripts/kit_rules.py` the project's own measure of LU.b and the wide-metal spacing on GDS.
- `benches/` ngspice decks and their post steps. The whole-macro decks (`macro_function.sp`,
  `access.sp`, `power.sp`, `entry_edge.sp`, `reset_write.sp`, `reset_admit.sp`) are short
  hand-written decks; each includes its stimulus file (`benches/*_stim.spice`, typed out by the
  one writer `benches/gen_stim.py` from the schedules in `benches/gen_*.py`) and the one set of
  solver options, `benches/macro_options.spice`, with each option's reason and the convergence
  check. Other decks typed out by a script say so. `sweeps/crossings.toml` the crossings of the
  ranges run outside CI.
- `doc/design_review.rst` the design review table: every finding and the run that answers it;
  `doc/failures.md` design failures met on the way; `doc/sizing.md` the sizing run;
  `doc/sense_and_energy.md` the sense timing and the energy split; `doc/column.png` the column.
