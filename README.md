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
@@ROWS@@

Stretch rows (they gate nothing): access_time_3ns @@STRETCH3@@; retention_current_hot 5795.8 nA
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
minutes of wall time at reltol 1e-3 (CI 19:17, fs_hot and ss_cold); @@MFTIME@@

Other targets: `make` (netlists of every leaf, the synthesised sequencer and the drawn cells'
GDS in build/layout), `make size` (the bitcell's sizing flow, writing `sizing/result.toml`),
`make sim BENCH=access CORNER=ss_cold` (one bench at one corner), `make kit-rules` (LU.b and the
wide-metal spacing on the column's GDS), `make dr12` (two abutted columns extracted),
`make crossings` (the margin benches at the crossings of the ranges, outside CI).

### CI time

@@CITIME@@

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
- `benches/` ngspice decks and their post steps; decks typed out by a script say so;
  `sweeps/crossings.toml` the crossings of the ranges run outside CI.
- `doc/design_review.rst` the design review table: every finding and the run that answers it;
  `doc/failures.md` design failures met on the way; `doc/sizing.md` the sizing run;
  `doc/sense_and_energy.md` the sense timing and the energy split; `doc/column.png` the column.
