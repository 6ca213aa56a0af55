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
the array and in the margin benches, the rest schematic (signoff's table calls such rows "on the
schematic": it labels a netlist with any schematic part so, `signoff/pending` view_label);
**schematic** = xschem leaves and SPICE upper levels with estimated wire loads. The figures in
the table come from the CI run on a clean clone of 2026-12-26 06:30 UTC ("CI 06:30": `.ci/run`,
`signoff run signoff/cupram.toml` at every corner the rows ask for, every whole-macro deck at
reltol 1e-4), on the redrawn bitcell (3.94 x 1.155 um) and the wider main header (HP 360/0.18 um).
Figures from single runs name their command.

| row (specification) | limit | figure | view, run |
|---|---|---|---|
| function_typical: checkerboard, read, inverse, 200 ns retention from the DC point, wake, read back | 512 bits | **512** at tt | extracted, CI 06:30 |
| function, every corner | 512 bits | **512** at tt, ss_cold, ff_hot, sf_cold, fs_hot | extracted, CI 06:30 |
| wake_up: PD falling to READY | 100 ns | **45.25 to 45.55 ns** at the five corners | extracted, CI 06:30 |
| wake_wl (own, DR-4): highest word line during wake | 100 mV | 3.27 mV at tt (3.15 to 6.28 mV at the five corners) | extracted, CI 06:30 |
| retention_vddp (own): VDDP where the 200 ns of retention start | 600 mV | 265.3 mV at tt (91.6 to 416.6 mV at the five corners after 50 ms of settling; the bench now settles 500 ms, where ss_cold reads 410.7 mV, its DC point: `signoff sim signoff/cupram.toml macro_function`, 06:41 to 08:37) | extracted, CI 06:30 |
| access_time, CLK to Q, 1.08 V, -40 and 125 C, worst of six read histories at the near and far column | 4.0 ns | **met**: ff_hot 1.983 / 2.158, fs_hot 2.474 / 2.643, sf_cold 2.473 / 2.626, tt 2.468 / 2.621, ss_cold 3.050 / **3.224 ns** (-40 / 125 C) | extracted, CI 06:30 |
| active_current, 50 MHz alternating read and write, tt | 120 uA | **115.07 uA** (first circuit 157.5; 134.99 before the energy steps, CI of 2026-12-25 19:17) | extracted, CI 06:30 |
| retention_current, tt | 150 nA | 18.01 nA | extracted, CI 06:30 |
| read noise margin, mean - 4 sigma, 1.08 V | 30 mV | 142.8 (tt), 174.6 (ss_cold), 90.5 (ff_hot), 185.3 (sf_cold), 82.6 (fs_hot) mV; sigma 10.7 to 11.6 mV | extracted cell, 30 samples, CI 06:30 |
| write margin (bitline trip), mean - 4 sigma, 1.08 V | 100 mV | 267.6 (tt), 212.8 (ss_cold), 326.6 (ff_hot), 176.0 (sf_cold), 369.1 (fs_hot) mV; sigma 20.3 to 21.3 mV | extracted cell, 30 samples, CI 06:30 |
| hold noise margin at the DC retention VDDA (1.08 V), mean - 4 sigma | 50 mV | 356.6 (tt), 297.7 (ss_cold), 277.3 (ff_hot), 325.9 (sf_cold), 263.8 (fs_hot) mV; sigma 7.6 to 10.1 mV | extracted cell, 30 samples, CI 06:30 |
| sense rows (own, DR-13 to DR-16), access bench, ten conditions | | split at SAE at least 442.2 mV (limit 90, ss_cold -40 C); far split at 90 mV to SAE at least 0.310 ns (limit 0.15, fs_hot -40 C); 96 of 96 bits; one word-line pulse a read; SO right at STROBE in 6 of 6 reads | extracted, CI 06:30 |
| sense_margin (own goal): split x (1 - 4 sigma/mean of I_read) - 4 sigma of SA offset | 30 mV | 238.4 mV (442.2 x (1 - 4 x 0.0805) - 4 x 15.38) | extracted, CI 06:30 |
| write_precharge_order (own, DR-9): word line and WE fall before PRE_N in a write | 0 ns | 0.0808 ns at ff_hot -40 C to 0.1172 ns at ss_cold 125 C (ten conditions) | extracted, CI 06:30 |
| strobe_race (own): at the write after a read, RD falls before STROBE's OPEN rises | 0.08 ns | 0.1484 ns at ff_hot -40 C to 0.2228 ns at ss_cold 125 C (ten conditions) | extracted, CI 06:30 |
| sa_offset_sigma, iread_sigma_rel (own, for sense_margin) | | 15.38 mV (ff_hot 125 C), 0.0805 (ss_cold -40 C) | extracted, 30 samples, CI 06:30 |
| sa_offset_nominal (own, the planted fault's row) | +-5 mV | -0.04 to 1.19 mV at the five corners; the planted fault sa_latch_width caught | extracted, CI 06:30 |
| entry_edge, reset_write, reset_admit (own, DR-5, DR-6, reset): bits read back, tt | all | 16/16 (entry_edge), 256/256 (reset_write), 16/16 (reset_admit) | extracted, CI 06:30 |

VDDP's droop in an access (a budget of the plan, 3 % = 32.4 mV, printed by the access bench, not
a row): 15.5 to 26.3 mV over the ten conditions, CI 06:30.

Stretch rows (they gate nothing): access_time_3ns missed at ss_cold (3.050 ns at -40 C, 3.224 ns
at 125 C), met at the other eight conditions; retention_current_hot 4755.0 nA at ff_hot against
2000 nA (design review R7, not started; 4960.3 nA before the wider, longer HP, CI 01:30); both
extracted, CI 06:30.

The drawn column (`signoff run signoff/column.toml`, CI 06:30): kit DRC clean, LVS match for
the column and the bitcell, column_function 8 of 8 at the five corners on the extracted column
at 1.08 V, the planted layout fault caught: SIGNOFF PASS. The bitcell is 3.94 x 1.155 um
(4.55 um2 as pitched; signoff's bitcell.area_um2 7.59 is its bounding box with the shared
edges), against the GP's 2.78 um2 (doc/sizing.md; the first drawn cell was 3.85 x 1.465 um,
5.64 um2); the column is 3.94 x 47.40 um (column.area_um2 203.99). BL and BLB carry 12.72 and
12.88 fF of wiring (the sum of the coupling capacitors on each net in signoff's extracted
column, 2026-12-26 04:54 UTC; 12.70 and 14.44 fF by the same sum before the redraw). The
project's own rule script (`make kit-rules`): LU.b 9.63 um at most (limit 20), no wide-metal
spacing error. `make dr12`: two abutted columns keep DIN and SO one net a column.

![the drawn column](doc/column.png)

The datasheet, `doc/datasheet.md`, is the user guide: pins, modes with their timing diagrams,
the operating range, the input setup and hold and the output timing, every row of the
specification with its figure at every condition, stability and start-up, and what stays open.
Every unmet figure stands in `signoff/pending`. The design review's findings and the runs that
answer them are in `doc/design_review.rst`; the bitcell's sizing run is in `doc/sizing.md`; the
sense timing and the energy split in `doc/sense_and_energy.md`; the crossings of the ranges in
`doc/crossings.md`; design failures met on the way in `doc/failures.md`.

## Set-up and commands

Two commands do all set-up on a fresh machine (Debian, with the machine's EDA tools and the
IHP SG13G2 kit under `$PDK_ROOT`):

    scripts/setup.sh && make macro     # the whole macro at typical (macro_function bench, tt)
    scripts/setup.sh && make test      # the tests: pytest, then signoff on each configuration

`make macro` prints the bench's figures (correct_bits, t_wake_ns, wl_wake_max_mv, vret_mv,
vddp_ret_mv). One run of `macro_function` (the whole macro, about 4000 PSP devices, 1.2 us of
operation, 500 ms of retention and the wake-up with its reads in one transient, at reltol 1e-4)
took 48.8 to 54.8 minutes of wall time a corner in CI 06:30 (eight to ten runs sharing the 8
cores).

Other targets: `make` (netlists of every leaf, the synthesised sequencer and the drawn cells'
GDS in build/layout), `make size` (the bitcell's sizing flow, writing `sizing/result.toml`),
`make sim BENCH=access CORNER=ss_cold` (one bench at one corner), `make kit-rules` (LU.b and the
wide-metal spacing on the column's GDS), `make dr12` (two abutted columns extracted),
`make crossings` (the margins, the column's bench and the sense amplifier's offset at nine crossings of the ranges, outside CI; results in `doc/crossings.md`),
`make logic` (the sequencer's logic bench and reset test), `make flow` (the sequencer through the
stock OpenROAD flow), `make plots OUT=... RUN=...` and `make datasheet OUT=... RUN=...` (the
datasheet's plots and row tables from one sign-off run's folder),
`make crossings-macro` (the access bench at seven crossings and the function bench at two, outside CI: every row met, t_access 1.339 to 3.063 ns, 512 of 512 bits; extracted column, 2026-12-26 04:34 to 06:13 UTC, `doc/crossings.md`).

### CI time

The plan budgets CI at 45 minutes on 8 cores (design review DR-11). It is **not met**: the run of
2026-12-26 06:30 UTC (`.ci/run` on a clean clone, empty HOME) took 80 minutes, with two more
ngspice runs of the convergence check and the settling (below) sharing the machine for most of
it; the landing's run of an earlier commit took 73 minutes on its own. Its last lines: column
SIGNOFF PASS; cupram SIGNOFF OPEN, the only failing rows the six of the parts not built (the
model and the logic), listed in `signoff/pending`. Every whole-macro deck runs at reltol 1e-4,
the one set of solver options (`benches/macro_options.spice`, with its convergence check). Wall
time a run from signoff's run folders of CI 06:30, eight to ten runs sharing the 8 cores:

| bench | runs in CI | minutes a run | CPU minutes |
|---|---|---|---|
| signoff/column.toml whole (DRC, LVS, column_rw at 5 corners, fault) | 1 | about 2 | about 5 |
| macro_function | 5 | 48.8 to 54.8 | 260.5 |
| access (six read histories) | 10 | 12.9 to 18.4 | 159.6 |
| power, tt and ff_hot | 2 | 14.6 to 15.7 | 30.3 |
| entry_edge, reset_write, reset_admit | 3 | 4.9 (reset_admit), 5.5 (entry_edge), 13.0 (reset_write) | 23.4 |
| hold margin (5 corners x 30 samples) | 150 | 0.30 to 0.62 | 66.6 |
| read and write margins (5 corners x 30 samples each) | 300 | 0.01 to 0.03 | 5.7 |
| sa_offset (30 samples at ff_hot, nominal at 5 corners), read_current (30) | 65 | under 0.2 | 5.8 |
| the planted fault's rerun (sa_offset at 5 corners, after its build) | 1 | under 1 | under 1 |

About 550 CPU minutes in all. The function row at five corners (about 250) and the access row at
ten conditions (about 150) alone need more than the 360 CPU minutes that 8 cores give in 45
minutes. Three levers are recorded in the design failures ("CI over its 45 minutes", "One set of
solver options for the whole-macro decks"): breakpoints only after CLK edges (adopted, 18 %
fewer points), the truncation test at reltol 1e-3's level (access times 2.7 % longer, not
adopted), trapezoidal integration (24 % fewer Newton iterations, but the function bench stopped
in its settling; not adopted). A run's time is its Newton iterations times the load of the
kit's PSP devices (about 23 ms an iteration, compiled Verilog-A with no bypass); what remains is
in `signoff/pending` (ci_time).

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
- `rtl/cupram_seq.sv` the power-mode sequencer, synthesised by Yosys to kit cells by `make`;
  `flow/` the same RTL through the kit's stock OpenROAD flow (`flow/run.sh`, judged by
  `scripts/seq_flow_check.py`: routing violations, OpenSTA at the kit's slow and fast Liberty
  with a 5 % derate).
- `model/cupram.sv` the real-number SystemVerilog model of the macro (access as t(CLK to SAE) +
  t(SA) + t(STROBE to Q), the split check at SAE, wake-up, retention current, setup and hold),
  `model/tb_access.sv` its read after an idle cycle; `benches/model_bench.py` takes the model's
  figures from block simulations at the corner and compares it with one transistor read;
  `benches/seq_bench.sv` and `benches/seq_reset.sv` the sequencer's logic bench and reset test
  in Icarus with the model as the array.
- `sizing/` the sizing flow; `doc/sizing.md` its run.
- `layout/` Magic Tcl scripts of the bitcell and the column (and the two-column DR-12 run);
  `scripts/kit_rules.py` the project's own measure of LU.b and the wide-metal spacing on GDS.
- `benches/` ngspice decks and their post steps. The whole-macro decks (`macro_function.sp`,
  `access.sp`, `power.sp`, `entry_edge.sp`, `reset_write.sp`, `reset_admit.sp`) are short
  hand-written decks; each includes its stimulus file (`benches/*_stim.spice`, typed out by the
  one writer `benches/gen_stim.py` from the schedules in `benches/gen_*.py`) and the one set of
  solver options, `benches/macro_options.spice`, with each option's reason and the convergence
  check. Other decks typed out by a script say so. `benches/setup_hold.py` the input registers'
  setup and hold (the registers typed out by `benches/gen_setup_hold.py`).
  `sweeps/crossings.toml` the crossings of the ranges run outside CI.
- `tests/` pytest tests of every measurement and script, their inputs in `tests/cases/`; the
  planted faults in `tests/faults/` (each a patch that signoff applies to a copy).
- `scripts/plots.py`, `scripts/datasheet.py`, `scripts/ci_times.py` the datasheet's plots, its
  row tables (here too) and the CI table, from one sign-off run.
- `doc/design_review.rst` the design review table: every finding and the run that answers it;
  `doc/failures.md` design failures met on the way; `doc/sizing.md` the sizing run;
  `doc/sense_and_energy.md` the sense timing and the energy split; `doc/column.png` the column.
