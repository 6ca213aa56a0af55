# cupram

cupram is a 16-word by 16-bit single-port 6T SRAM hard macro for IHP SG13G2 (sg13_lv MOS
only), with a retention mode that keeps the data at a lowered array voltage from -40 to 125 C
and wakes in under 100 ns. It holds register and state storage; its main figure is read access
time. The bitcell is sized by posynomial models fitted to ngspice samples and a geometric
program (`sizing/`). Every figure below is **schematic** (xschem leaves and SPICE upper levels
with estimated wire loads); the column is not drawn yet.

## Block diagram

```
  CLK RST_N PD            CEN WEN A[3:0] D[15:0]
    |   |   |                    |
 +--v---v---v---------+  ACT  +--v--------------------+
 | sequencer (VDD)    |------>| input registers, 22x  |  kit flops on VDDP, resets tied off
 | rtl/cupram_seq.sv  |       | control, SAE delay    |  EN = ACT_R & CE_R at the launching edge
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

## Results (schematic)

Figures from single runs of the sign-off benches, `signoff sim signoff/cupram.toml BENCH
--corner C` (with `--samples 30` for the margins, `--at vdd=1.08 --at temp=T` for access), on
the schematic; CI (`make test`) runs all of them at every corner that the rows ask for.

| row (specification) | limit | figure | run |
|---|---|---|---|
| function_typical: checkerboard, inverse, 200 ns retention from the DC point, wake, read | 512 bits | **512** | macro_function, tt |
| function, every corner | 512 bits | 512 at tt, ss_cold, ff_hot, sf_cold (CI); at fs_hot the transient stops with "timestep too small" 472 ns in (**open**, see `signoff/pending`) | macro_function |
| wake_up: PD falling to READY | 100 ns | **45.3 to 45.6 ns** at the five corners (runs that reached READY) | macro_function |
| access_time, CLK to Q, 1.08 V, -40 and 125 C | 4.0 ns | **1.88 to 3.15 ns** at nine of ten conditions (worst ss_cold 125 C; six of the nine ran before the deck took its rshunt and gmin options); ff_hot 125 C not run outside CI | access, every corner |
| access_time_3ns (stretch) | 3.0 ns | 3.145 ns at ss_cold 125 C: missed; met at the other eight | access |
| active_current, 50 MHz alternating read and write, tt | 120 uA | **157.8 uA: not met** (open in `signoff/pending`) | power, tt |
| retention_current, tt | 150 nA | **25.6 nA** (VDDA at 1060.6 mV, VDDP 226 mV) | power, tt |
| read noise margin, mean - 4 sigma, 1.08 V | 30 mV | 144.1 (tt), 173.6 (ss_cold), 90.9 (ff_hot), 185.7 (sf_cold), 84.5 (fs_hot) mV | read_margin, 30 samples |
| write margin (bitline trip), mean - 4 sigma, 1.08 V | 100 mV | 242.5 (tt), 190.0 (ss_cold), 304.3 (ff_hot), 153.3 (sf_cold), 347.9 (fs_hot) mV | write_margin, 30 samples |
| hold noise margin at the DC retention VDDA, mean - 4 sigma | 50 mV | 372.5 (tt), 297.0 (ss_cold), 287.9 (ff_hot), 324.6 (sf_cold), 260.2 (fs_hot) mV, VDDA 736 to 950 mV | hold_margin, 30 samples (sf_cold with the committed deck; the others before its supply ramp, tt also before its rshunt) |
| sense_margin (own row): split at SAE less 4 sigma of SA offset | 30 mV | 387 to 946 mV (SA offset sigma 14.1 mV at worst) | access; sa_offset, 30 samples |
| DR-5, DR-6 and reset rows (own): bits read back | all | 16/16 (entry_edge), 256/256 (reset_write, first-cut cell), 16/16 (reset_admit) | tt |

CI (`.ci/run` on a clean clone with an empty HOME, 2026-12-25 09:27 UTC) took 54 minutes and ended
SIGNOFF FAIL: besides the items listed then, the hold bench did not finish 4 of 30 samples at
ff_hot, and the wake_wl row's figure was taken for a wrong unit. Both are since answered (the
first listed in `signoff/pending`, the second with the bench's as_printed); CI has not been run
again after that change.

The model, the logic flow and the layout are not built yet; they and every unmet figure are
listed in `signoff/pending`. The design review's findings and the runs that answer them are in
`doc/design_review.rst`; the bitcell's sizing run is in `doc/sizing.md`.

## Set-up and commands

Two commands do all set-up on a fresh machine (Debian, with the machine's EDA tools and the
IHP SG13G2 kit under `$PDK_ROOT`):

    scripts/setup.sh && make macro     # the whole macro at typical (macro_function bench, tt)
    scripts/setup.sh && make test      # the tests: pytest, then signoff on each configuration

`make macro` prints the bench's figures (correct_bits, t_wake_ns, wl_wake_max_mv, vret_mv,
vddp_ret_mv). One typical run of `macro_function` (the whole macro, about 4000 PSP
devices, 1.2 us of operation, 5 ms of retention and the wake-up with its reads in one transient)
took 42 min of wall time on one core of an 8-core machine that was running eight other
simulations (`signoff sim signoff/cupram.toml macro_function --corner tt`, 08:32 to 09:14 UTC
on 2026-12-25); the same bench with 500 us of retention and 5 us steps took 29.6 min.

Other targets: `make` (netlists of every leaf and the synthesised sequencer), `make size` (the
bitcell's sizing flow, writing `sizing/result.toml`), `make sim BENCH=access CORNER=ss_cold`
(one bench at one corner).

## Sign-off

The project needs `signoff`, an installed sign-off tool: `make test` runs
`signoff run signoff/cupram.toml` after pytest, on every corner and mismatch sample the
locked limits ask for. Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints. The limits are the specification's, locked in
`signoff/cupram.limits.toml`.

## Files

- `xschem/` leaf cells (bitcell, precharge, write driver, sense amplifier, predecoder, word-line
  driver, SAE delay, control, output latch, power gate), the reason for every size beside its
  device; `spice/` upper levels (column, array, row decoder, top `cupram.spice`).
- `rtl/cupram_seq.sv` the power-mode sequencer, synthesised by Yosys to kit cells by `make`.
- `sizing/` the sizing flow; `doc/sizing.md` its run.
- `benches/` ngspice decks and their post steps; decks typed out by a script say so.
- `doc/design_review.rst` the design review table: every finding and the run that answers it;
  `doc/failures.md` design failures
  met on the way.
