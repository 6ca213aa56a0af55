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
 | sequencer (VDD)    |------>| input registers, 22x  |  kit flops on VDDP, resets tied off
 | rtl/cupram_seq.sv  |       | control, SAE delay    |  EN = ACT_R & CE_R at the launching edge;
 |                    |       | from WLEN             |  data registers clocked at write edges only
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
 +-----------+          ISO_N, RST_N ------>| isolation NAND, output latch (VDD) |--> Q[15:0]
       |                READY <-- sequencer +------------------------------------+
      VDD
```

Three rails: VDD (always on: sequencer, output latches, power-gate drivers), VDDP (periphery,
behind the main header HP and the trickle header HPT) and VDDA (array, behind header HA in
parallel with the retention diode DR).

## Results

Views: **extracted** = the drawn bitcell and column (Magic, capacitance only) in every column of
the array and in the margin benches, the rest schematic; **schematic** = xschem leaves and SPICE
upper levels with estimated wire loads. The figures in the table come from CI runs on a clean
clone (`.ci/run`, `signoff run signoff/cupram.toml` at every corner the rows ask for); "CI 19:17"
is the run of 2026-12-25 19:17 UTC at reltol 1e-3 in the whole-macro decks, "CI 20:05" the run
of 20:05 UTC after they moved to reltol 1e-4. Figures from single runs name their command.

| row (specification) | limit | figure | view, run |
|---|---|---|---|
| function_typical: checkerboard, read, inverse, 200 ns retention from the DC point, wake, read back | 512 bits | **512** at tt | extracted, CI 20:05 |
| function, every corner | 512 bits | **512** at tt, ss_cold, ff_hot, sf_cold, fs_hot | extracted, CI 20:05 |
| wake_up: PD falling to READY | 100 ns | **45.25 to 45.56 ns** at the five corners | extracted, CI 20:05 |
| wake_wl (own, DR-4): highest word line during wake, tt | 100 mV | 6.6 mV (6.6 to 11.1 mV at the five corners) | extracted, CI 20:05 |
| retention_vddp (own): VDDP where the 200 ns of retention start, tt | 600 mV | 148.9 mV (49.6 to 170.6 mV at the five corners) | extracted, CI 20:05 |
| access_time, CLK to Q, 1.08 V, -40 and 125 C, worst of six read histories at the near and far column | 4.0 ns | 2.100 (ff_hot 125 C), 2.596 (tt 125 C), 2.627 (fs_hot 125 C), 3.157 (ss_cold -40 C), 3.218 ns (ss_cold 125 C); **open** at tt, sf_cold, fs_hot and ff_hot -40 C and sf_cold 125 C, where the transient stops ("timestep too small", `signoff/pending`) | extracted, CI 19:17 |
| the same, schematic with estimated loads | 4.0 ns | 2.340 (tt -40 C), 2.371 (sf_cold -40 C), 2.923 (ss_cold -40 C), 2.999 ns (ss_cold 125 C) | schematic, `signoff sim signoff/cupram.toml access --corner C --at vdd=1.08 --at temp=T` |
| active_current, 50 MHz alternating read and write, tt | 120 uA | **134.99 uA: not met** (125.2 uA on the schematic; first circuit 157.5) | extracted, CI 19:17 |
| retention_current, tt | 150 nA | **21.5 nA** | extracted, CI 19:17 |
| read noise margin, mean - 4 sigma, 1.08 V | 30 mV | 136.2 (tt), 165.7 (ss_cold), 84.3 (ff_hot), 177.3 (sf_cold), 78.1 (fs_hot) mV; sigma 12.1 to 12.5 mV | extracted cell, 30 samples, CI 19:17 |
| write margin (bitline trip), mean - 4 sigma, 1.08 V | 100 mV | 271.3 (tt), 216.1 (ss_cold), 328.2 (ff_hot), 179.9 (sf_cold), 373.1 (fs_hot) mV; sigma 20.7 to 22.2 mV | extracted cell, 30 samples, CI 19:17 |
| hold noise margin at the DC retention VDDA (1.08 V), mean - 4 sigma | 50 mV | 361.7 (tt), 298.1 (ss_cold), 283.9 (ff_hot), 262.2 (fs_hot) mV; sf_cold **open**: 2 of 30 samples fail the hold bench's sweep at its start, 330.1 mV over the other 28 | extracted cell, 30 samples, CI 19:17 (sf_cold: CI 20:05) |
| sense_margin (own goal): split x (1 - 4 sigma/mean of I_read) - 4 sigma of SA offset | 30 mV | 140 mV at ss_cold -40 C (schematic); not computed in CI while the access bench stops at some conditions | schematic, `doc/sense_and_energy.md` |
| sa_offset_sigma, iread_sigma_rel (own, for sense_margin) | | 15.45 mV (ff_hot 125 C), 0.078 (ss_cold -40 C) | extracted, 30 samples, CI 19:17 |
| sa_offset_nominal (own, the planted fault's row) | +-5 mV | -0.41 to 1.25 mV at the five corners | extracted, CI 19:17 |
| entry_edge, reset_write, reset_admit (own, DR-5, DR-6, reset): bits read back, tt | all | 16/16 (entry_edge), 256/256 (reset_write), 16/16 (reset_admit) | extracted, CI 20:05 |

Stretch rows (they gate nothing): access_time_3ns missed at ss_cold (3.157 ns at -40 C, 3.218 ns at 125 C, extracted, CI 19:17; 2.999 ns at 125 C on the schematic), met at the three other conditions where the bench ran; retention_current_hot 5795.8 nA
at ff_hot against 2000 nA (extracted, CI 19:17; design review R7, not started).

The drawn column (`signoff run signoff/column.toml`, CI 19:17): kit DRC clean, LVS match
(column 140 devices and 25 ports, bitcell 6 devices), column_function 8 of 8 at the five corners
on the extracted column at 1.08 V, the planted layout fault caught: SIGNOFF PASS. The bitcell
is 3.85 x 1.465 um (5.64 um2 as pitched; signoff's bitcell.area_um2 8.10 is its bounding box
with the shared edges), against the GP's 2.78 um2 (doc/sizing.md); the column is 3.85 x 51.92 um
(column.area_um2 200.05). The project's own rule script (`make kit-rules`): LU.b 9.63 um at most
(limit 20), no wide-metal spacing error. `make dr12`: two abutted columns keep DIN and SO one net
a column.

![the drawn column](doc/column.png)

Not built yet: the real-number model, the logic bench, reset test and OpenROAD flow of the
sequencer, the datasheet; they and every unmet figure are listed in `signoff/pending`. The design
review's findings and the runs that answer them are in `doc/design_review.rst`; the bitcell's
sizing run is in `doc/sizing.md`; the sense timing and the energy split in
`doc/sense_and_energy.md`; design failures met on the way in `doc/failures.md`.

## Set-up and commands

Two commands do all set-up on a fresh machine (Debian, with the machine's EDA tools and the
IHP SG13G2 kit under `$PDK_ROOT`):

    scripts/setup.sh && make macro     # the whole macro at typical (macro_function bench, tt)
    scripts/setup.sh && make test      # the tests: pytest, then signoff on each configuration

`make macro` prints the bench's figures (correct_bits, t_wake_ns, wl_wake_max_mv, vret_mv,
vddp_ret_mv). One run of `macro_function` (the whole macro, about 4000 PSP devices, 1.2 us of
operation, 5 ms of retention and the wake-up with its reads in one transient) took 28 to 33
minutes of wall time at reltol 1e-3 (CI 19:17, fs_hot and ss_cold); at reltol 1e-4, which the bench now uses, 45 minutes at ff_hot and fs_hot and about 50 to 55 at tt, ss_cold and sf_cold (CI 20:05, eight runs sharing the 8 cores).

Other targets: `make` (netlists of every leaf, the synthesised sequencer and the drawn cells'
GDS in build/layout), `make size` (the bitcell's sizing flow, writing `sizing/result.toml`),
`make sim BENCH=access CORNER=ss_cold` (one bench at one corner), `make kit-rules` (LU.b and the
wide-metal spacing on the column's GDS), `make dr12` (two abutted columns extracted),
`make crossings` (the margin benches at the crossings of the ranges, outside CI).

### CI time

The plan budgets CI at 45 minutes on 8 cores (design review DR-11). It is **not met**: the run of
2026-12-25 19:17 UTC (`.ci/run` on a clean clone, empty HOME) took 44 minutes only because many
whole-macro runs stopped early, and the committed decks run the function and design-review
benches at reltol 1e-4. Wall time a run, with eight runs sharing the 8 cores (signoff's run
folders of the two CI runs):

| bench | runs in CI | minutes a run | CPU minutes |
|---|---|---|---|
| signoff/column.toml whole (DRC, LVS, column_rw at 5 corners, fault) | 1 | 9 | about 10 |
| macro_function (reltol 1e-4) | 5 | 45 to 55 | about 250 |
| access (reltol 1e-3, six read histories) | 10 | about 10 where it runs through (about 20 at reltol 1e-4) | about 70 |
| power (reltol 1e-3), tt and ff_hot | 2 | not timed (under 30) | under 60 |
| entry_edge, reset_write, reset_admit (reltol 1e-4) | 3 | 5.5 (entry_edge, reset_admit) to 15 (reset_write) | about 27 |
| read, write, hold margins (5 corners x 30 samples each) | 450 | 0.05 (read, write) to 1 to 11 (hold) | about 60 |
| sa_offset (30 samples at ff_hot, nominal at 5 corners), read_current (30), fault rerun | 70 | under 1 | about 20 |

The whole run of the committed state is therefore expected to take about 70 to 80 minutes, set
by the function bench; it has not been run to its end on this commit (the run of 20:05 UTC had
the access and power benches at reltol 1e-4, and they were stopped by hand once it was clear
that they would not fit). The levers are in the plan's section 5 and in `signoff/pending`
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
