# Design failures met on the way

Each entry: symptom, cause, fix. Runs named are `signoff sim signoff/cupram.toml BENCH --corner C`
unless another command is given.


## Sense amplifier: 5 mV systematic offset
- Symptom: `sa_offset` at tt, no mismatch, gave an offset of about -5 mV where a symmetric
  latch gives 0.
- Cause: only one latch output (SO) drove a load (the output latch's isolation NAND); the other
  output was bare, so the two latch nodes had unequal capacitance and the latch leaned.
- Fix: a dummy kit NAND on the unused output (xschem/sense_amp.sch), the same load as SO sees;
  the nominal offset is then under the bench's resolution.

## SAE two nanoseconds after CLK
- Symptom: the first whole-macro access run at tt put SAE about 2.1 ns after CLK, most of the
  4.0 ns access budget at typical, leaving nothing for the slow corners.
- Cause: the inverter chain of xschem/sae_delay.sch was drawn with 1.0 um channels, longer than
  the split needs.
- Fix: 0.7 um channels (and a faster WLEN path in the control block); the split at SAE is checked
  by the access bench's sense_margin_mv.

## Whole-macro transient: "timestep too small"
- Symptom: with `.options reltol=1e-4` the access bench on the whole macro stopped 2.6 ns in with
  "timestep too small" on an internal node of a kit clock buffer at rest.
- Cause: a tolerance ten times tighter than the default on a circuit of about 4000 PSP devices;
  the step control could not meet it on a node whose charge barely moves.
- Fix: reltol 1e-3 (the ngspice default) with KLU and gear integration, set once for every bench
  in the sign-off configuration's [spice] options; the deck then ran through.

## Whole-macro runs too slow for CI
- Symptom: the access bench at tt had reached only a few tens of ns after several minutes.
- Cause: the default Sparse solver on about 4000 PSP devices (60 to 160 ms an iteration, against
  about 28 ms with KLU) and a 10 ps maximum step over 172 ns.
- Fix: KLU in the sign-off configuration; the benches' maximum steps set from the edges they
  measure.

## Sizing samples: write trips copied from one design to others
- Symptom: the first sampler run at fs_hot gave a write margin of 647.0 mV to five of twelve
  designs whose own trips, each run alone, are 338 to 582 mV (sizing.sample.corner_jobs on the
  first twelve fitting points, nominal models).
- Cause: one deck held every design, swept by shared bitline sources. When one cell flips, the
  DC sweep's Newton fails at that point and ngspice re-solves the whole matrix by gmin stepping,
  which lands cells that had not reached their own trip in the written state too.
- Fix: the write sweep runs one design (one mismatch sample) to an ngspice run
  (sizing/sample.py deck_write); the read and hold sweeps, whose forced curves have no jump,
  stay batched and agree with single runs to 0.1 mV.

## Sizing samples: retention point wrong or never found with many designs in one deck
- Symptom: the DC retention point (power gate and the array's equivalent) of all 223 sampled
  designs in one operating point ran over 3 minutes and 900 MB at each corner without a result;
  in decks of 12 designs, one design at fs_hot read VDDA = 456 mV where its own continuation
  gives 679 mV, and at ss_cold the operating point failed gmin and source stepping and fell back
  to a transient operating point (latches left near metastable).
- Cause: one matrix for every design: one design's convergence trouble re-solves them all, and a
  lone operating point of cross-coupled cells can settle off their written states.
- Fix: the retention point one design (one mismatch sample) a run, reached by continuation (a
  DC sweep that first forces every storage node to its written value through a conductance
  falling from 10 mS to 0, then turns the array header off), with every cell checked to hold a
  state over the sweep; the hold bench (sizing/type_hold_margin.py) reaches VDDA the same way.
  At ss_cold the continuation from nodesets alone had read 625 mV for fitting point 10, whose
  forced continuation gives 813 mV.

## Function bench: cells metastable at the start, then "timestep too small"
- Symptom: `macro_function` at tt stopped 10.8 ns into its first transient with "timestep too
  small" (KLU; with Sparse and a 1 ns step, 20.5 ns in); its second transient's operating point
  then failed too.
- Cause: the storage nodes were set by .nodeset; the whole macro's operating point needs gmin
  stepping, which drops nodesets, and the solver reported singular matrices at the PSP models'
  internal nodes on the way. The cells were left near their metastable point and resolved all at
  once in the transient.
- Fix: .ic on every storage pair (held during the operating point only, released at the first
  time point), and the whole bench as one transient: the writes and reads, then settling in
  retention (VDDA onto the diode's DC point, VDDP and the bitlines floating down), then the
  200 ns, the wake-up and the reads, so no state is carried by hand and no second operating
  point is solved.

## Hold bench: butterfly sweep stalled after the retention point
- Symptom: `signoff sim signoff/cupram.toml hold_margin --corner tt --samples 30 -j 3` on the
  sized cell: samples 1 to 7 took 2 to 4 minutes each, samples 8 and 9 sat over ten minutes in
  "dynamic gmin stepping" at the start of the butterfly sweep.
- Cause: the butterfly was a second DC sweep, whose first point solves the whole array (about
  1800 PSP devices, VDDP floating) from scratch, not from the retention point just found.
- Fix: one DC sweep carries the whole bench (sizing/type_hold_margin.py): retention point by
  continuation, then the cell under test's two forced curves, supplied by a copy of VDDA (an
  E source that draws nothing from it); each point starts from the last. `python3 -m
  sizing.agree tt` then gave hnm 411.927 mV against the sampler's 411.768 mV.
- Not closed: in the one-sweep form, 15 of the first 18 tt samples ran in 1.5 to 3 minutes, but
  samples 5, 15 and 17 were still running after 5 to 11 minutes (the run was stopped there);
  at fs_hot all 30 ran in 8 min 45 s with -j 3, one (sample 24) for about 5 minutes.
  The point that stalls is not yet found; a sweep with finer steps where the array header turns
  off, or the bench's own minutes entry, is the next thing to try.

## Access bench stopped with "timestep too small" on the CLK buffer
- Symptom: benches/access.sp (KLU, `tran 10p 191n 0 100p`) stopped with "timestep too small" on
  the bench's CLK buffer (xbclk.net1): at tt 1.2 V 27 C at 10.4 ns (first CLK edge), at tt and
  fs_hot 1.08 V -40 C at rest (2.4 and 2.0 ns). `.option itl4=100` did not help at tt 1.2 V.
  The same deck ran through with Sparse, and with KLU at 10, 50 and 200 ps maximum steps
  (tt 1.2 V), and at ss_cold, sf_cold (both temperatures), fs_hot and tt 125 C.
- Cause: not found; a step sequence that the step control cannot leave (the deck's inputs are
  50 ps PWL ramps into kit buffers).
- Fix: `.option rshunt=1e12` (1 pA at 1 V on each node) let fs_hot -40 C run through; tt -40 C
  still stopped (2.4 ns at 100 ps, 0.9 ns at 50 ps) until `gmin=1e-10` was added too. tt 1.2 V
  was not rerun with both. t_access at tt 1.2 V
  moves by up to 41 ps between maximum steps of 10 to 200 ps (not monotonic in the step), about
  2 % at reltol 1e-3.

## Function bench at sf_cold: "timestep too small" 512 ns in
- Symptom: `macro_function` at sf_cold (KLU) stopped 512 ns into phase 1 with "timestep too
  small" on the first stage of the CEN pin's kit buffer, a node at rest; tt ran through.
- Cause: not traced to one node. The node named is the first that the convergence test checks,
  and it was at rest; the access bench met the same stop on the CLK buffer and ran through with
  a shunt conductance on every node, so the solution as a whole was ill-conditioned (nodes held
  only by off devices in series stacks).
- Fix: `rshunt=1e12` (1 pA/V from every node to ground) in the function deck, as in the access
  deck; its effect on the retention state is a few percent of a cell's leakage.

## Power bench: phase 1 not finished after an hour
- Symptom: the two-transient power bench did not finish its 560 ns first transient in 69 min.
- Cause (likely; no run separated it): all 580 storage nodes were stored at every time point,
  with the output interpolated to 0.1 ns; the function bench, which stores only its outputs,
  ran its 1200 ns first part in about 20 min.
- Fix: one transient (active cycles, PD, 500 us of retention), storing only the VDD branch
  current, CLK, READY and the two rails.

## Hold bench: a mismatch sample stalled in the sweep
- Symptom: `hold_margin` at tt with 30 samples: sample 15 (seed 15) still in its DC sweep after
  16 min, against about 1.8 min a sample (Sparse solver).
- Cause: not traced further; the same deck on KLU ran that sample in 34 s, and gave sample 1's
  vret_mv (947.890 mV) and hnm_mv (398.562 mV) as Sparse did.
- Fix: `.option klu` in the hold bench (sizing/type_hold_margin.py). With KLU alone, ss_cold's
  seed 1 then spent 30 min on its first point (gmin and source stepping failed, a singular
  matrix at a PSP gate node); `rshunt=1e12` ran it in 18 s with the same figures to 1 uV. At tt
  (seed 1) that shunt lowers vret_mv by 25 mV and hnm_mv by 9.5 mV (the harder case for the
  margin); 1e13 and 1e14 ohm did not free ss_cold's first point.

## Function bench at ff_hot: words read as 0 after microsecond steps
- Symptom: `macro_function` at ff_hot returned 208 of 256 bits in its first read: words 5, 7,
  ..., 15 (0x5555) read as 0x0000, while their word lines fired at the write and at the read.
- Cause: the deck's one step limit was 5 us (for the millisecond settling in retention);
  between the pins' edges the steps grew across events that no source edge marks (the sense
  amplifier's firing after its delay chain, the output latch's strobe). A 620 ns run of the same
  deck with a 1 ns limit read word 5 right and showed its cells holding the data.
- Fix: a source that only marks a breakpoint every 1 ns where CLK runs (benches/deckgen.py
  step_marks), in the function and power decks; the settling keeps its long steps. The power
  bench's first active-current figure (157.8 uA at tt) came from the deck before this fix.

## Hold bench at ff_hot: samples stalled after the supply ramp was added
- Symptom: in CI (2026-12-25 09:27 UTC) 4 of 30 mismatch samples at ff_hot did not finish the
  hold bench's sweep within the time limit; the deck before the ramp ran all 30 there.
- Cause: not traced; the VDD ramp at the start of the sweep (added because sf_cold's first
  point stalled without it) changes the path of the continuation.
- Fix: none yet; listed in signoff/pending.

## Bitcell: the n-well tie too small once the cells were mirrored
- Symptom: the column's Magic DRC (`make layout`) flagged Gat.d and Cnt.e between the n-well
  tie and the poly of the row above at every VDDA edge, though the bitcell alone was clean.
- Cause: the tie had been drawn 0.35 um wide and stretched downwards to 0.35 um tall to meet
  Act.d (0.122 um^2) in the cell alone; its mirror image in the next row reached 0.05 um into
  this cell, 0.02 um from the gate contact's poly. Inside 3.79 um the tie could be neither
  taller (the gates) nor wider (0.21 um to the pull-ups' diffusion).
- Fix: the cell widened to 3.85 um, the tie 0.41 um wide and within the shared edge's +-0.15 um;
  the periphery, drawn 3.79 um wide, is placed 0.03 um in and its wells and Metal3 lines are
  carried to the edges in the column.

## Column script: rows placed twice
- Symptom: the column's GDS held 35 instances instead of 19, rows of an earlier placement
  overlapping the new ones.
- Cause: Magic's `load` of a cell already saved in build/layout brought its old instances back,
  and `erase *` clears paint only.
- Fix: each cell is deleted before it is drawn again (layout/column.tcl, newcell), and make
  layout removes build/layout/*.mag first.

## Column: bitline pull-downs too close to the bottom row's substrate tie
- Symptom: `signoff run signoff/column.toml --only drc,lvs` failed pSD.j (pSD to an NFET gate,
  0.30 um) and pSD.d at the write driver's top edge.
- Cause: the pull-down strip ended 0.35 um under row 15, whose shared bitline edge carries a
  P+ tie; the tie's pSD reached within 0.25 um of the pull-down gates.
- Fix: the array starts 0.3 um higher (19.80 um).

## Sense amplifier and write driver drawn: two shorts found by LVS
- Symptom: LVS of the blocks alone (signoff with each block as a cell) reported 7 PMOS for 8 in
  the sense amplifier and a net joining WEB and ENB in the write driver.
- Cause: a Metal1 bar joining the NAND's two VDDP columns crossed its SODY column (the dummy's
  P1 then shorted out); a via's Metal1 pad on the ENB line touched the WEB column beside it.
- Fix: the second VDDP column reaches the rail through its own via stack; the ENB line goes
  from Metal2 to Metal4 without a Metal1 pad there.

## LU.b measure: KLayout's region growth read diagonal distances short
- Symptom: the first form of scripts/kit_rules.py gave 12.00 um where a test case's farthest
  N+ corner lies 12.09 um from the tie, and 30.00 for 30.04.
- Cause: the distance was found by growing the ties (Region.sized) until they covered the N+;
  that growth cuts corners at 45 degrees outside the circle, so it reaches up to 8 % too far on a
  diagonal and reads short, never safe for a maximum-distance rule.
- Fix: exact Euclidean distances from every N+ vertex and a 0.05 um grid inside it to the ties'
  edges (tests/test_kit_rules.py holds both cases to 0.04 um).

## Access bench: "timestep too small" on the CLK buffer again, once the column is drawn
- Symptom: `signoff sim signoff/cupram.toml access --corner tt --at vdd=1.08 --at temp=-40`
  stopped at 0.80 ns on xbclk.net1 with the extracted columns and bitcells, and at 2.40 ns with
  `--schematic` (spice/column.spice and spice/array.spice without their estimated wire loads);
  ss_cold 1.08 V stopped at 1.60 ns (125 C) and 8.10 ns (-40 C), extracted. The same command on
  the commit before the layout work (estimated loads, schematic) ran through in 206 s (sense
  margin 667 mV).
- Cause: not found; the deck's known standstill at the CLK buffer at rest (the entry above),
  which rshunt and gmin had only just cleared at tt -40 C; taking the 10 fF bitline and 0.5 fF
  word-line and control-line estimates out, or putting the extracted column in, brings it back.
- Fix: none yet; the access deck's solver settings are where it has to be mended (Sparse ran the
  deck through before). The column's own row (column_rw on the extracted column, 5 corners)
  runs through.

## Column: sense amplifier and precharge drawn to the old schematics
- Symptom: `signoff run signoff/column.toml --only drc,lvs` failed LVS on the column: 81 NMOS in
  the layout for 85 in the schematic, 51 PMOS for 55, 73 nets for 77; SAE lacked a PMOS gate and
  VDDP four PMOS bodies (DRC clean).
- Cause: the leaf schematics had moved on (precharge 1.0/0.5 um to 0.6/0.3 um; the sense
  amplifier's tail on SAED behind two inverters, its output and dummy stages NOR gates with
  SAEBL), and layout/column.tcl still drew the old leaves. The new series PMOS (MPOE, MPDE) do
  not fit on the latch's shared gate lines, whose middle contact is VDDP for both outputs.
- Fix: the NOR PMOS stacks drawn as one strip of their own above the latch with ST and SB
  reaching their gates by pads, the inverters and the NOR enable NMOS in three more strips at
  the top, SAE and SAED on Metal4, SO and SOD crossing once on Metal3; the precharge's
  diffusions narrowed. The sense amplifier grew from 11.30 to 15.70 um, the column from 47.52
  to 51.92 um. The same command then passed DRC and LVS.

## DR-12 check: SO counted as the old inverter's output
- Symptom: `make dr12` on the redrawn column printed "SO is not one net a column with 0 gates
  and 2 drains each": SO of each column was its own net, with 3 sources/drains.
- Cause: scripts/dr12_check.py expects the two drains of the old output inverter; the NOR output
  stage (MPO, MNO, MNOE) puts 3 on SO. DIN, the word lines, PRE_N, WE, WLOFF and SAE counted as
  expected.
- Fix: the check's SO count (and the SO devices of its test netlist) went from 2 to 3; `make dr12`
  then printed "DR-12: DIN and SO stay one net a column; the through-lines join".

## Rework of the whole-macro decks, tried and not adopted
- The entries that follow record attempts at R3 and R4 of the review of the first circuit (a
  function bench in two transients from a held DC retention point, one stimulus writer for the
  whole-macro decks, shared solver options in one include). The function bench in that form ran
  through at no corner (tt stopped 0.3 ns in; fs_hot and ff_hot were still in phase 1 after 73
  and 65 CPU minutes), so none of it is committed: the files named below (benches/stim/,
  benches/macro_solver.spice, benches/gen_stim.py) exist only in that attempt, and the committed
  function bench is still the one-transient deck with 5 ms of settling.

## Access bench at ff_hot 125 C: "timestep too small" just after the RST_N edge
- Symptom: `signoff sim signoff/cupram.toml access --corner ff_hot --at vdd=1.08 --at temp=125`
  (KLU, rshunt 1e12, gmin 1e-10, 100 ps maximum step) stopped at 25.140 ns with "timestep too
  small" (timestep 1.25e-22 s), trouble with node xbclk.net1, the CLK buffer's inner node, at rest.
  The same deck cut to 40 ns reproduces it in about a minute.
- Traced: with every node saved from 24.9 ns, the last accepted points (25.054, 25.062, 25.078,
  25.110, 25.140 ns) follow the RST_N input edge (ideal 50 ps ramp ending at 25.05 ns): the
  nodes that moved most in the last accepted step are the gates on RST_N (the output latches'
  reset devices, the sequencer's flops), 0.17 to 0.29 V and rising, i.e. every RST_N-driven
  device entering conduction at once. The named node is the first in ngspice's node order that
  fails the convergence test, not the cause. All 4240 PSP noise nodes (#NOI) were exactly 0 V at
  every accepted point, so the induced-gate-noise node, which is singular at the operating point
  ("singular matrix: check node ...#NOI"), is not what stops the transient.
- Same deck, one change each (to 40 ns): Sparse instead of KLU stopped too (30.23 ns, at the
  second CLK edge, same node); rshunt 1e14 in place of 1e12 ran through; chgtol 1e-16 ran
  through (783 points against 465); reltol 1e-4 ran through (635 points). The stop moves with
  any change of the step sequence: a step after an input ramp that the Newton iteration cannot
  close within its 10 iterations, followed by step cuts down to 1e-22 s where it never closes.
- Fix: not closed for the access bench (not this deck's file); see the function bench's entry
  for the options chosen for the whole-macro decks.

## Function bench: 42 minutes a corner, most of it settling that the row does not need
- Symptom: `macro_function` took 42 min of wall time at tt (1.2 us of accesses, then 5 ms of
  settling in retention so that VDDP reaches its retention point at cold corners, then 590 ns).
- Cause: the DC retention point was reached by simulating the time the rails take to get there.
- Fix: two transients in one deck. After phase 1 a script (benches/stim/carry.ngs) reads every
  storage pair's last point and sets parameters so that the next operating point holds each
  pair's low side at 0 V (benches/deckgen.py holds: a behavioural source that conducts at time
  0 only); the stimulus switches to phase 2 and the circuit reloads; phase 2's operating point
  is then the DC retention point with the simulated state held. No settling is simulated.
  The bench prints vret_drift_mv (VDDA's largest move over the 200 ns of retention) to show
  that phase 2 started from the DC point.

## Function bench with holds: operating point failed, then a slow start
- Symptom: with the low side of every pair held through 10 mS, the operating point at tt failed
  dynamic and true gmin stepping and source stepping ("singular matrix" at PSP noise nodes
  #NOI and gate nodes #GP on the way) and fell back to a transient operating point. Through
  100 S it converged (dynamic gmin stepping). With the sequencer's flops and the output
  latches left free at the start (RST_N low), or only the flops' masters free, tt failed
  again; with the first node of every pair held (as the earlier .ic lines did) it converges.
  Without rshunt 1e12 the operating point at tt failed again, also with the holds at 1e10 S.
- Also seen: the first 0.5 ns at fs_hot took 283 accepted points (the last 3.6 ps) with the
  .ic lines and the two-phase stimulus, against 37 points with the holds (the flops' masters
  free) and 19 points for the deck before (5 us maximum step, breakpoints every 1 ns); in the
  slow run the flops' masters flipped from their .ic state in the first 0.2 ns. Not separated
  further.
- Fix: holds at 100 S on the first node of every pair at the start; rshunt 1e12 kept in
  benches/macro_solver.spice with its cost written beside it (it lowers the retention VDDA by
  29 mV at tt, 1.2 V), open until a hold is found with which the operating point converges
  without it.

## Retention VDDA: 1060 mV in the whole-macro benches, 907 to 950 mV in the hold bench
- Symptom: the power and function benches at tt printed VDDA at the retention point as
  1060 mV; the hold bench's vret_mv at tt was 907 to 950 mV.
- Cause: the supply. The hold rows run at 1.08 V at every corner; the tt corner that the
  whole-macro benches run at is 1.2 V, and VDDA sits a diode drop below VDD. The hold deck
  without mismatch at tt (by hand, signoff's run deck with the nominal model sections):
  1060.6 mV at 1.2 V without its rshunt (the power bench's figure, to 0.1 mV), 1031.8 mV with
  it; 958.5 mV at 1.08 V without, 922.5 mV with. Mismatch samples at 1.2 V (28 of 30 run):
  1009.5 to 1032.3 mV.
- Fix: none needed in the design: the hold margin is judged at 1.08 V, the lower VDDA, and with
  the rshunt that lowers it by a further 36 mV.

## Function bench (two transients) at tt: "timestep too small" 0.27 to 0.30 ns in
- Symptom: `signoff sim signoff/cupram.toml macro_function --corner tt --out build/signoff/mf_tt`
  stopped phase 1 at 0.297 ns with "timestep too small" (1.25e-21 s), trouble with node
  xdrvcen.net1 (the inner node of the CEN pin's kit buffer, at rest); the carry script then ran
  on the stopped phase (fixed: the deck now quits when phase 1 ends early, and the count of
  unresolved pairs starts at the number of pairs).
- Traced, by hand on signoff's run deck cut to 3 ns: the same stop with chgtol 1e-16 (0.297 ns)
  and without it (0.269 ns), and with the holds replaced by the earlier .ic lines (0.278 ns). At
  fs_hot, with every pair held at the start by .ic, the first 0.2 ns showed the masters of 8 of
  the 9 sequencer flops flipping from their held state (net6 0 V to 0.83 to 1.08 V, net4 1.08 V
  to 0 to 0.06 V): the start state holds them against their D input. Starting them free, or
  held at the state their D gives, made the operating point at tt fail gmin and source stepping
  (rshunt 1e12; gmin 1e-10 did not help).
- Fix: none yet. At fs_hot and ff_hot, with the masters free at the start, the operating point
  converged and phase 1 ran past the start (runs of 17:57 UTC).

## Whole-macro decks three times slower with chgtol 1e-16
- Symptom: the hand-written reset_admit deck (`signoff sim signoff/cupram.toml reset_admit
  --corner tt`, 18:49 UTC) took 11.5 min of wall time for its 250 ns (4348 points; 16 of 16
  bits), against 3.7 min for the deck before (16:59 UTC, KLU alone, 1 ns maximum step). The
  function bench's phase 1 (1200 ns) at fs_hot and ff_hot had not ended after more than 55 min
  of CPU each (runs from 17:57 UTC; stopped by hand at 19:10 UTC after 73 and 65 CPU minutes,
  phase 1 still not ended).
- Cause: the charge floor of the truncation test (chgtol 1e-16 in benches/macro_solver.spice)
  cuts the step for every small node's charge; on the access deck cut to 40 ns it took 783
  points against 465.
- Fix: not yet. The removal of the 5 ms settling (two transients) is in, but the time a corner
  is not measured to its end; chgtol's cost against the flip it guards (see the ff_hot entry of
  the whole-macro notes) needs the convergence check that was not run.
## Access bench over read histories: "timestep too small" at a 100 ps step
- Symptom: the access bench with six read histories (520 ns, KLU, rshunt 1e12, gmin 1e-10) at
  ss_cold, 1.08 V, -40 C stopped 212 ns in, 2.5 ns after the edge of the first read after an idle
  cycle, with "timestep too small" on the internal node of the CEN pin's driver (at rest); the
  same run with trapezoidal integration stopped 132 ns in on the same node.
- Cause: not traced (a node at rest, as in the earlier stops on the CLK buffer).
- Fix: a 200 ps maximum step; the run went through (about 10 minutes on one core).

## Access after an idle cycle: 1.3 ns from SAE to Q at ss_cold -40 C
- Symptom: the first access bench over read histories (chain started at WLEN, L = 0.6 um) at
  ss_cold, 1.08 V, -40 C: CLK pin to SAE 1.64 ns after a write, 2.01 ns after an idle cycle, and
  3.31 to 3.34 ns to Q after an idle cycle, over the 3.0 ns stretch. SAE to SO took 0.39 ns, SO to
  STROBE 0.29 ns (STROBE waited for a delay cell after SAE), STROBE to Q 0.63 ns.
- Cause: STROBE was timed to open after the amplifiers resolved, so the output latch's gate path
  (isolation NAND, inverter, latch, driver) came after SO instead of alongside it.
- Fix: STROBE opens with SAE (the SO outputs sit at 0 until they resolve, so Q is valid once SO
  has passed the open latch); a 1 read after a 1 may dip to 0 before t_access.

## Energy split deck: KLU with 0 V sources in the supply pins crawled
- Symptom: the first energy split deck (benches/power_split.sp, each block's supply through a
  0 V source) ran 40 minutes at tt without finishing 430 ns (signoff's time-out).
- Cause: with KLU, the 0 V sources made the transient take steps of 10 to 70 ps on a circuit at
  rest: 920 time points in the first 2.5 ns, against 27 for the top level without them; with
  Sparse, or with 1 mohm resistors in their place on KLU, 19 points.
- Fix: 1 mohm resistors in place of the 0 V sources; a block's current is its resistor's drop
  / 1 mohm, and the blocks' sum is checked against the VDD pin's source in the same run.

## Access bench: "timestep too small" again at RST_N falling
- Symptom: the access bench (200 ps maximum step) at ss_cold -40 C, after STROBE was moved to
  open with WLEN, stopped 424.4 ns in, 0.4 ns after RST_N falls, on the CEN pin driver's internal
  node, as before at 100 ps.
- Cause: not traced; the same node each time, at rest, in the bench's own pin driver.
- Fix tried: abstol 1e-10 (0.1 nA; the currents of interest are microamperes), see the deck.

## Active current 157 uA at tt: where it went
- Symptom: the power bench read 157.5 uA at tt against 120 (plan's budget 90 uA, at most 100 on
  the schematic).
- Cause, from the energy split (benches/power_split.sp at tt, first circuit: 157.2 uA, the
  blocks adding up to the VDD pin within 0.01 %): input registers and clock 37.4 uA, control
  32.0, output latches 29.4, precharge (bitlines) 20.7, sense amplifiers 19.6, sequencer 7.4,
  write drivers 6.1, decoder 4.0, cells 0.4. The sense amplifiers' output inverters and the
  output latches' isolation NANDs sat near mid-rail while their latch nodes followed a bitline
  that a write pulled to 0 or a read discharged; every register took the clock every cycle.
- Fix (each step measured with the same deck): the amplifier's output a NOR with not SAE and a
  word-line pulse ended by SAE (144.1 uA); the data registers clocked only at a write edge, a
  smaller precharge, one delay cell less (134.6 uA); one STROBE isolation for the 16 latches and
  no output buffer after the latch (see the report of the power bench). Not yet at 100 uA.

## Access bench at sf_cold 125 C: "timestep too small" in the last read
- Symptom: with the clock gate's wires in place, sf_cold -40 C ran through and sf_cold 125 C
  stopped 511.9 ns in (1.9 ns after the last read's edge), on the CEN pin driver's node again.
- Cause: not traced. The reported node sits in the path CEN pin, CEN_B, clock gate request;
  two forms of clock gate (the kit's and a latch with an AND) stopped at the same point at
  sf_cold -40 C, a plain buffer in its place did not, and 2 fF of wire on those nets let it run.
- Fix: none yet; open.

## Whole-macro decks stop as SAE fires
- Symptom: CI of 2026-12-25 19:17 UTC (clean clone, extracted column) ended SIGNOFF FAIL: the
  function bench stopped with "timestep too small" at tt (511.6 ns, 1.58 ns after a read's CLK
  edge, as SAE fires), sf_cold (181.3 ns, 1.3 ns after CLK fell) and ff_hot (3.05 us); reset_write
  at tt (531.6 ns, again 1.58 ns after an edge); the access bench at tt, sf_cold and fs_hot -40 C,
  ff_hot -40 C and sf_cold 125 C. Each reported the CEN pin driver's inner node, at rest. The same
  function deck on the schematic column with its estimated loads stopped at sf_cold too (141.3 ns,
  1.3 ns after CLK fell), so the drawn column is not the cause; the control block's SAE latch and
  the sense amplifier's new enables are what switch at those instants.
- Cause: not traced to one device; the step control at reltol 1e-3 could not close a step there.
- Fix: reltol 1e-4 and abstol 0.1 nA in every whole-macro deck (benches/deckgen.py header,
  benches/access.sp). With them the access bench at tt -40 C on the extracted column ran through
  (t_access 2.464 ns, `signoff sim signoff/cupram.toml access --corner tt --at vdd=1.08 --at
  temp=-40`, 17 min on the loaded machine), and the function bench at tt and sf_cold ran past the
  points where it had stopped. No convergence check (a tenth of the tolerance, a fifth of the
  step) was run on this setting.

## One set of solver options for the whole-macro decks
- Symptom: the whole-macro decks ran at different settings (function and design-review decks at
  reltol 1e-4, the access and power benches at 1e-3 with gmin 1e-10), and at 1e-3 the access bench
  stopped at five of its ten conditions (CI of 2026-12-25 19:17 UTC). Run by hand on signoff's run
  deck of `access --corner tt --at vdd=1.08 --at temp=-40` (extracted column), 2026-12-25 22:50 to
  23:15 UTC: at reltol 1e-3 it stopped again 512.1 ns in ("timestep too small", the CEN pin
  driver's node, 34728 Newton iterations for 4091 points); at reltol 1e-4 it ran through (742 s,
  7206 points, 32087 iterations) with the figures of the CI run of 20:05 UTC to the last digit
  (t_access 2.4638 ns, split 224.3 mV, 96 of 96 bits).
- Tried: reltol 1e-4 with trtol 70, which keeps the truncation test at the level of reltol 1e-3
  and tightens only the Newton test. The access deck ran through in 459 s, but every timing came
  out longer than at reltol 1e-4 alone (t_access 2.5294 against 2.4638 ns, +2.7 %; CLK to SAE
  1.6942 against 1.6473 ns), and the function deck with it stopped at tt 651.6 ns in ("timestep
  too small", the same node). Not adopted: the step size, not the Newton test, is what these
  decks need, and an option that moves a figure by 2.7 % is no fix.
- Fix: one include, benches/macro_options.spice (klu, reltol 1e-4, abstol 0.1 nA, each with its
  reason and the convergence check's figures), in every whole-macro deck. The access deck's gmin
  1e-10 moved no figure by over 0.25 % and is dropped; the shunts of 1 Tohm on every node
  (rshunt), which lowered the retention VDDA by about 29 mV, are dropped once the access deck
  starts from a set state (the entry below): without them it ran through at tt 1.08 V -40 C with
  every figure within 0.01 %.

## Access bench: every unwritten cell started at its metastable point
- Symptom: the access bench at sf_cold 1.08 V 125 C stopped 0.73 ns after the first CLK edge
  (10.73 ns, "timestep too small", the CEN pin driver's node named) at reltol 1e-4, with gmin
  1e-10 (CI of 2026-12-25 20:05 UTC) and without it (by hand on signoff's run deck cut to 40 ns,
  23:21 UTC); at ss_cold -40 C, with the SAE chain at L = 0.7 um, the same deck stopped 7.54 ns in.
- Traced: every node saved to the stop; the nodes that moved most in the last accepted steps were
  the storage nodes of all 256 cells, each at 0.49 to 0.54 V on a 1.08 V supply (Q = QB, the
  cell's metastable point) and falling together, with ISO_N rising. The deck had no start state:
  the operating point of a symmetric latch without one is its metastable point, and 256 identical
  cells left it in the same step. The node that ngspice names is only the first in its order
  that fails the Newton test.
- Fix: the access stimulus starts every storage pair (cells, sequencer flops, output latches) at
  Q = 0 through .ic lines held during the operating point only, as the function, power and
  design-review decks do (benches/deckgen.py ics). The same 40 ns at sf_cold 125 C then ran
  through (389 points, 92 s).

## Hold bench at sf_cold: two samples stopped on the supply ramp
- Symptom: CI of 2026-12-25 20:05 UTC: `hold_margin` at sf_cold, samples 25 and 27 of 30: the
  DC sweep's operating point failed gmin and source stepping, fell back to a transient operating
  point and stopped with "timestep too small" (in the run before they had not ended in 10 min);
  the other 28 gave hnm mean 367.25 mV, sigma 9.28 mV. Hold samples took 1 to 11 minutes at some
  corners in CI.
- Traced, by hand on signoff's run deck of sample 25 (`signoff sim signoff/cupram.toml
  hold_margin --corner sf_cold --samples 30 -j 2 --out build/signoff/hold_sf`), sweeps cut at
  growing ends: the sweep reached TS = -1.82 (VDD = 194 mV) without a fallback and failed the
  Newton step to TS = -1.80 (VDD = 216 mV); the failed point is the one that starts the fallback.
  The same deck in steps of 0.002 (2.16 mV of VDD) ran through that stretch with no fallback; every
  node saved showed the sense amplifiers' latch nodes ST and the bitlines on them (columns 9 and
  15) moving 9 mV for 2.16 mV of VDD there. These nodes float in retention (VDDP off, precharge
  off, pass gates on, tail off): once VDDP lifts the cross-coupled PMOS the latch turns
  bistable and its node is steep in VDD, too steep for a 21.6 mV step.
- Fix: the ramp (sizing/type_hold_margin.py) runs over 250 points from TS = -6 as the square of
  its fraction, under 4 mV of VDD a step up to 0.25 V; the storage nodes' forcing is 10 mS through
  it. Same command (output in build/signoff/hold_sf_cold): 30 of 30 samples, 21 to 30 s each
  (2 at a time); samples 25 and 27 gave 381.3 and 374.0 mV, and the other 28 the CI figures to
  0.01 mV (mean 367.25, sigma 9.28 mV). With them: mean 367.95, sigma 9.39, mean - 4 sigma
  330.40 mV.
- Also run: the same command at tt, ss_cold, ff_hot and fs_hot (30 samples each, two at a
  time): every sample in 17 to 38 s, none with a fallback after the first point, mean - 4 sigma
  within 0.05 mV of CI of 19:17 UTC. The slow samples of CI (1 to 11 min) and the stalls of the
  entries above (tt samples 5, 15 and 17; ff_hot once the ramp was added) were not rerun on the
  old deck: that they had the same cause is likely, not shown.
- A second draw (`--seed 2`: seeds 20001 to 20030) at sf_cold and ss_cold also ran 60 of 60
  samples, 21 to 34 s each, no fallback after the first point. Its figures: sf_cold mean
  366.99, sigma 13.65, mean - 4 sigma 312.4 mV; ss_cold 327.14, 10.34, 285.8 mV (the fixed draw:
  330.4 and 298.1 mV): the 30-sample sigma moves by up to 45 % between draws.

## Active current 135 uA on the extracted column: the control block's and the output latches' share
- Symptom: the power bench read 134.99 uA at tt on the extracted column (CI of 2026-12-25 19:17
  UTC) against 120; the energy split deck, whose column carries no wire load any more, read
  115.1 uA (run by hand, `ngspice -b` on benches/power_split.sp with a 1 mohm resistor on each cell
  of the control block, of the output latches and of the register groups; that probe deck is not
  committed).
- Cause: no node sits mid-rail and no node fights a keeper; the energy is spread over cells that
  switch every cycle. Control 22.9 uA over 21 cells: PRE_N's inv_8 and the nand2_1 before it
  5.3 uA (the inv_8's 15 um of input is half PRE_N's load, and it took 0.4 ns edges), the control's
  own CLK buffer 2.2, SAE's inv_4 2.0 (its load), the SAE chain 2.0 (it ran in writes too), WLEN's
  inv_2 1.9, the delay cell 1.6, WE's buf_4 1.6. Output latches 18.7 uA: the 16 kit latches 12.9
  (0.8 uA each, most in their own two gate inverters), their isolation NANDs and inverters 3.0,
  STROBE's isolation and driver 2.7. Registers 31.0 uA, of which the 16 data registers 15.7 (about
  39 fC each a write, a third in their own clock inverters) and the 6 address and control registers
  7.3.
- Fix: output latch of transistors (xschem/q_latch.sch) and the SAE chain enabled in reads only,
  the control clocked from the registers' buffer, PRE_N, WE and STROBE drivers sized to their
  loads; the data registers as those latches, open while neither the write clock nor WE is high.
  The address and control registers as latches too were tried and taken back (next entries). The
  split and the power bench after each step are in the design note on sense timing and active
  current.

## Energy split deck: "timestep too small" at the first read with the transistor output latch
- Symptom: the split deck run by hand (reltol 1e-3, gear, KLU, no abstol) on the new output latch
  stopped 131.5 ns in, 1.5 ns after the first read's edge as SO resolves, reported on the CEN pin
  driver's node (xdrvcen.net1), as the whole-macro decks did before.
- Cause: not traced.
- Fix: abstol 0.1 nA in the split deck let the by-hand runs through at reltol 1e-3, but the
  signoff run of the deck on the circuit with data latches stopped 211.6 ns in on the same node;
  the deck now runs at reltol 1e-4 and abstol 0.1 nA, as the power bench.

## STROBE window: 89 ps between RD falling and STROBE's opening at a read-to-write edge
- Symptom: in the split run at tt (first circuit of this step), at a write edge after a read RD
  fell 0.59 ns after CLK and OPEN (WLEN or SAE) rose at 0.68 ns: STROBE = RD and OPEN and CLK did
  not open, by 89 ps. Had RD fallen later (WR_R's clock-to-Q against the delay cell), STROBE would
  have opened in a write with SO at 0 and Q would have lost the last read.
- Cause: RD followed WR_R's clock-to-Q after the edge, in a race with the control's own delay.
- Fix: none in the design. CE_R, WR_R and the address as latches that settle in the CLK-low phase
  before the edge (open once PRE_N has fallen) would settle RD before CLK rises; that form was
  taken back (next entry). Open: the margin is not measured at the other corners.

## CE_R, WR_R and address latches: "timestep too small" on the CEN pin driver's node
- Symptom: with the six access-path registers as latches (xschem/q_latch.sch, open while neither
  CLKP nor PRE_N is high; 91.5 uA in the split deck by hand, 3.4 uA less) the power bench at tt
  stopped 291.6 ns in and the access bench at ss_cold -40 C 132.4 ns in (1.6 and 2.4 ns after a
  read's edge), both on xdrvcen.net1.
- Cause: not traced; CEN_B, which the CE_R latch's input loads, is the net that the earlier stops
  on this node pointed to.
- Fix: back to the kit registers for CE_R, WR_R and A.

## Sense guard on the extracted column: 0.088 ns at ss_cold -40 C
- Symptom: the access bench at ss_cold, 1.08 V, -40 C on the extracted column gave 0.0878 ns from
  the far split reaching 90 mV to SAE (own row sense_need_to_sae, at least 0.15 ns) on the
  committed design before the energy cuts (`signoff sim signoff/cupram.toml access --corner ss_cold
  --at vdd=1.08 --at temp=-40` on a copy of that commit); the schematic gave 0.182 ns.
- Cause: WLEN to WL is 0.64 ns on the drawn column's word lines against 0.54 ns with the estimated
  loads, and the bitlines split more slowly, while the chain from WLEN to SAE is the same.
- Fix: none yet. The chain's first stage with its enable is 24 ps slower than the inverter it
  replaced, which gave 0.104 ns (first energy step); L = 0.68 um in the two long stages would add
  about 0.05 ns, at about 0.06 ns of access time and more read split (bitline energy).

## Power bench: "timestep too small" at the first read with the data latches
- Symptom: the power bench (reltol 1e-3, abstol 0.1 nA, extracted column) on the circuit with the
  transistor output latch ran through (123.68 uA); once the data registers were latches too it
  stopped 131.7 ns in, 1.7 ns after the first read's edge, on the CEN pin driver's node; the split
  deck by hand on the same circuit (schematic column) ran through.
- Cause: not traced (the same node and instant as the whole-macro decks' earlier stops).
- Fix: the power bench at reltol 1e-4 and abstol 0.1 nA, as the function bench: it ran through
  (114.59 uA, about 16 minutes on the loaded machine).

## Function bench at ss_cold: 5 ms of settling no longer reach the DC retention point
- Symptom: with the shunts of 1 Tohm on every node gone (the one set of solver options), the
  function bench at ss_cold (run of 2026-12-26 00:12 UTC, `signoff run -j 5` on a clean clone of
  the commit that made the change) printed vret_drift_mv = 6.09 and vddp_drift_mv = 14.66 over the
  last 0.5 ms of its 5 ms of settling: VDDA was 856.5 mV and VDDP 579.0 mV where the 200 ns of
  retention start, both still falling (with the shunts: 752.7 and 85.3 mV). sf_cold drifted
  0.07 and 5.9 mV, tt, ff_hot and fs_hot 0. All five corners still read 512 of 512 bits.
- Cause: the shunts' leakage (1 pA/V on some 15000 nodes) had been pulling the floating rails
  down; without it the cold corners' own leakage takes longer than 5 ms.
- Measured: the same bench with 50 ms of settling and a 500 us maximum step there (by hand,
  `signoff sim signoff/cupram.toml macro_function --corner ss_cold` on a copy with
  benches/macro_sched.py's SETTLE at 50 ms, 2026-12-26 01:10 UTC, the circuit before the energy
  steps): 512 of 512 bits, VDDA 848.9 mV with a drift of 0.018 mV over the last 5 ms (its DC
  point), VDDP 323.2 mV and still falling 6.9 mV in 5 ms; the run took 65 minutes on the loaded
  machine. So after 5 ms VDDA at ss_cold is 7.5 mV (0.9 %) above its DC point, VDDP 256 mV above
  the 50 ms figure.
- Fix, first: none; the settling stayed at 5 ms (the 50 ms run took longer on the loaded machine,
  and VDDA, which the row names, was within 1 % of its DC point). The hold margin itself is
  judged by the hold bench at the DC retention point at 1.08 V.
- Fix, adopted later: 50 ms of settling with a 500 us maximum step. Run at ss_cold on the
  present circuit (`signoff sim signoff/cupram.toml macro_function --corner ss_cold`, 2026-12-26
  05:38 to 06:25 UTC, beside the same bench at tt with 5 ms, both about 47 minutes on the shared
  machine, so the 45 ms more cost no time that shows): 512 of 512 bits, wake-up 45.552 ns, VDDA
  848.95 mV with a drift of 0.02 mV over the last 5 ms, VDDP 338.3 mV, still falling 5.9 mV in
  those 5 ms. On the circuit with the wider, longer HP (CI of 2026-12-26 06:30 UTC) VDDP at
  ss_cold was 416.6 mV after the 50 ms, still falling 2.0 mV over the last 5; a copy with 500 ms
  of settling and a 5 ms maximum step there (`signoff sim signoff/cupram.toml macro_function
  --corner ss_cold`, 2026-12-26 06:41 to 07:30 UTC, as long a run as the 50 ms ones beside it)
  read 512 of 512 bits, VDDA 849.04 mV and VDDP 410.7 mV, both within 0.003 mV of where they
  were 50 ms before: VDDP's DC point, 5.9 mV under where the bench started the 200 ns. Taken
  into the bench once the other four corners had run the same copy (2026-12-26 07:58 to 08:37
  UTC): 512 of 512 bits each, every drift over the last 50 ms at most 0.0031 mV, the same
  retention VDDA and VDDP as with 50 ms to 0.02 mV, wake-up 45.25 to 45.44 ns.

## Writes: PRE_N falls a few ps before the word line and WE (design review DR-9)
- Symptom: the own row write_precharge_order (access bench, three writes, the later of the row's
  word line and WE falling to PRE_N falling) read -0.0077 ns at ss_cold 1.08 V -40 C and
  -0.0062 ns at sf_cold -40 C in the CI run of 2026-12-26 01:30 UTC (0.0018 to 0.0170 ns at the
  other eight conditions): precharge turns on while the write driver still holds a bitline low.
- Cause: read from that run's waves at ss_cold -40 C: CLK falls at the pin, WE falls 0.60 ns
  later and the word line 0.86 ns later; WE is not the late one. The word line falls five gates
  after WLENB rises (WLEN's inverter, the predecoder's NAND3 and inverter, the row NAND2, the NOR
  driver into about 20 fF), PRE_N three cells after CLKW falls (OR2, NAND2, inv_4 into the 16
  columns' precharge gates); CLKW's delay cell and those two gate paths scale alike over corners,
  so the order was a race of a few ps that the smaller PRE_N driver (inv_4 for inv_8, an energy
  step) tipped at the two slow cold corners.
- Fix: PRE_N's fall now waits for CLKWD, CLKW through a buf_1 (two gate delays), on the OR2's
  second input; PRE_N's rise still follows CLK at once. Run by
  `signoff sim signoff/cupram.toml access --corner ss_cold,sf_cold -j 4` (2026-12-26 04:18 UTC,
  extracted column): 0.0655 to 0.0933 ns at the four conditions, access times unchanged (3.2435 ns
  at ss_cold 125 C against 3.244 in CI).

## Bitcell redraw: substrate tie moved out of the cell, the cell alone no longer matched
- Symptom: with the P+ substrate tie taken out of the bitcell (meant for a strap row in the
  column), `signoff extract signoff/column.toml bitcell` failed: "port VSS lacks 4 sg13_lv_nmos
  body; unmatched nets of the layout: untied_substrate".
- Cause: the bitcell is matched alone against its schematic, whose NMOS bodies are on VSS; with
  no tie in the cell its substrate is a net of its own.
- Fix: the tie stays in the cell, at the side edges (shared with the next column and the row
  below), which with pSD.j is what sets the cell's width (doc/sizing.md, Drawn area).

## Bitcell redraw: pull-up gates too near the abutted n-well tie (pSD.i)
- Symptom: Magic's DRC of the redrawn bitcell (`make layout`) flagged "pFET spacing to tap < 0.3
  (pSD.i)" at both pull-up gates, first by 0.12 um, then by a 0.005 um sliver.
- Cause: the n-well tie, abutted between the two pull-ups' VDDA contacts, started 0.17 um (then
  0.295 um) across from the pull-up gates' corner; the pSD around a PFET gate must reach 0.30 um.
- Fix: the P+ part of the VDDA bar runs on to 1.79 um (0.30 past the gate's edge) and the N+ tie
  lies between 1.79 and 2.26 um.

## Bitcell redraw: the two halves' VSS joined only through the substrate
- Symptom: `signoff run signoff/column.toml --only drc,lvs` (2026-12-26 04:30 UTC) passed DRC and
  the column's LVS but failed the bitcell's: "the device at (3.422, 0.285) reaches the rest of its
  net only through the well or substrate: join them with metal".
- Cause: with the tie at each side edge on its own half's VSS Metal1 and Metal2, and VSS no longer
  on Metal3 at the upper edge, the right pull-down's VSS met the labelled left VSS only through
  the substrate (the column joined them further down, in the write driver).
- Fix: a Metal3 VSS line at the lower edge, shared with the row below, on both halves' VSS vias.
  The same command then passed DRC and LVS for the bitcell and the column.

## DR-12 pair: a pair saved by an earlier run came back
- Symptom: after the column narrowed from 4.05 to 3.94 um, `make dr12` failed: "SAE is not one
  net reaching 8 gates across the two columns", with instances COLUMN_0 to COLUMN_2 in the pair.
- Cause: layout/dr12_pair.tcl loads `pair`, and Magic read build/layout/dr12/pair.mag saved by the
  run before (columns placed 4.05 um apart) before placing the two new ones, as the column
  script once did with its rows.
- Fix: the script deletes pair.mag before it loads the cell; the same command then passed, and
  Magic's DRC of the abutted pair found no error.

## CI over its 45 minutes: where a whole-macro run's time goes, and trapezoidal integration
- Symptom: CI took 80 minutes (2026-12-26 01:30 UTC, about 555 CPU minutes; the landing's run
  of the next commit 73 minutes); the function bench alone took 48 to 53 minutes a corner.
- Measured (the function deck of that CI run at tt, cut to its first 300 and 560 ns, with
  `rusage everything`, by hand in a scratch folder, 2026-12-26 04:12 to 04:45 UTC, four to eight
  runs sharing the 8 cores): 4751 time points in 300 ns, of which 1218 rejected by the truncation
  test, and 17493 Newton iterations; 405 of the 446 s went into loading the matrix (the kit's
  PSP devices, compiled Verilog-A with no bypass: about 23 ms an iteration for about 4000 of
  them), 19 s into factoring. Over 560 ns almost every point lies within 6 ns after a CLK edge
  (the rising edge's access, the falling edge's precharge and the inputs' change); the rest of
  each 20 ns cycle took about 2 % of the points.
- Tried, on the 560 ns cut (37726 iterations, 10145 points at the committed options):
  - the breakpoints that cap the step after each CLK edge removed (maximum step 1 ns instead):
    36334 iterations, 4 % fewer; the caps are not what costs;
  - itl4 30 (Newton iterations allowed a point, 10 by default): the same 37726 iterations and
    10145 points, so no point is rejected for want of Newton iterations;
  - trtol 20 (the truncation test 2.9 times looser): 27363 iterations, 27 % fewer, but word-line
    crossings moved by up to 12.8 ps;
  - maxord 3: not finished after 16 minutes, when the run at the committed options, started
    with it, had finished in 14; stopped by hand;
  - trapezoidal integration in place of gear: 28538 iterations, 24 % fewer, every crossing of
    CLK, Q0 to Q7 and five word lines within 3.5 ps of the committed options. It then ran the
    design-review decks at tt through (16, 256 and 16 bits, 2026-12-26 04:53 UTC), but stopped
    the whole function bench at tt 342 us into the settling ("timestep too small", node cen,
    the CEN pin's driver output at rest), and at a fifth of the step 256 us in (the same
    driver's internal node). Not adopted.
- Cause: each run's time is its Newton iterations (about 3.7 a point) times the PSP load; the
  points are set by the truncation test at reltol 1e-4 around the edges that the required
  sequence has (64 accesses for the function row, 26 edges for the access bench's histories).
  None of the levers the simulator offers that keeps the figures within 1 % removes enough: the
  function row at five corners (about 250 CPU minutes) and the access row at ten conditions
  (about 150) need more than the 360 CPU minutes that 8 cores give in 45 minutes.
- Fix: none. The three recorded attempts at the CI time are the breakpoints only after CLK
  edges (18 % fewer points, adopted), the truncation test loosened to reltol 1e-3's level (trtol
  70, access times 2.7 % longer, not adopted) and trapezoidal integration (stopped, not adopted);
  ci_time stays in signoff/pending with the CI run's figure.

## VDDP droops 41 mV in a read at ss_cold 125 C, over the plan's 3 % (32.4 mV)
- Symptom: the access bench's vddp_droop_mv read 23.9 to 38.1 mV over its ten conditions in the CI
  run of 2026-12-26 01:30 UTC, over 32.4 mV at ss_cold 125 C (38.1), fs_hot 125 C (37.4) and
  ss_cold -40 C (32.7); on the circuit with CLKWD (design review DR-9) it read 41.0 mV at ss_cold
  125 C (`signoff sim signoff/cupram.toml access --corner ss_cold --at vdd=1.08 --at temp=125`,
  2026-12-26 04:35 UTC, extracted column).
- Cause: read from that run's waves: the worst droop is at CLK falling after a read of 1s
  (edge 6, 11.4 ns after the edge), where PRE_N falls and SAE clears at once: the 16 columns'
  precharge restores a bitline that the read has taken down to 0.17 V (it falls from 0.6 V to
  0.17 V within 0.5 ns of SAE rising, word line still high) while the 16 sense amplifiers reset
  and their SO falls; about 2.2 mA for 0.3 ns. The same edge after a write drooped 23 mV. The
  drop is resistive: HP's RC on VDDP's 1.5 pF is about 25 ps, a tenth of the pulse, so a
  decoupling capacitor would need some 15 pF (and would slow the trickle header's wake ramp in
  proportion); HP at 160/0.13 um passed 1.77 mA at a 32.4 mV drop at ss 125 C (18.4 ohm).
- Fix: HP 360/0.18 um (180 fingers of 2 um), 2.78 mA at the same drop (11.7 ohm). The longer
  channel cuts the off current more than the on current: off, with VDDP at 0.3 V, it leaks 4.2 nA
  at tt 27 C 1.2 V and 1.36 uA at ff 125 C 1.32 V, against 4.9 nA and 1.76 uA for 160/0.13 (DC
  runs of HP alone), where 200/0.13 would pass 2.19 mA and leak 21 % more. The trade is area
  (65 um2 of gate against 21) and a gate load of about 1 pF on SLEEP_P's buf_4.
  Run by `signoff sim signoff/cupram.toml access --corner C --at vdd=1.08 --at temp=T`
  (2026-12-26 05:08 to 06:13 UTC, extracted column, 1.08 V): 26.4 mV at ss_cold 125 C (3.2294 ns
  of access, 3.2435 before), 24.9 mV at fs_hot 125 C, 21.4 mV at ff_hot 125 C, 20.6 mV at ss_cold
  -40 C, 20.7 mV at tt 125 C, 19.5 mV at fs_hot -40 C, 17.7 mV at ff_hot -40 C, 16.8 mV at tt
  -40 C, 15.5 mV at sf_cold -40 C; every other access row as before. The power bench at tt (`signoff sim signoff/cupram.toml power --corner tt`,
  05:40 UTC): retention 18.00 nA (18.03 in CI), active 115.95 uA (115.66 in CI, before CLKWD too).
  Not run: the access bench at sf_cold 125 C, the power bench at ff_hot
  (hot retention), the function bench (wake-up: HP's larger gate on SLEEP_P's buf_4 and its drain
  on VDDP, more for the trickle header to ramp, neither measured).

## Sequencer: a reset in retention released WLOFF one edge after HP turned on
- Symptom: the logic bench (benches/seq_bench.sv with the model as the array) counted 6 failures:
  in three phases (RST_N low in retention, the same with PD still high, RST_N falling 0.2 ns
  before an edge) WLOFF and ISO_N released at the first edge after RST_N fell, before the model's
  VDDP was up (`signoff sim signoff/cupram.toml seq_bench`, 2026-12-26, before the fix).
- Cause: RST_N clears rst_s2 at once, which clears sleep_req, so all three headers turn on at
  once, and the state machine went from retention to ACTIVE at the next edge; a reset falling just
  before an edge released the word lines within that edge's clock-to-Q of HP turning on (design
  review DR-4 asks that the word lines stay off until VDDP is up). No transistor bench drives
  RST_N low in retention; the RTL's comment said HP turned on "with the synchroniser".
- Fix: woken by RST_N, the retention state goes to ENTRY2 (WLOFF and ISO still asserted, headers
  on) and to ACTIVE only at the edge after, so VDDP has at least one whole cycle on HP. The logic
  bench: 0 failures of 2114 checks, the reset test 0 unknown outputs (`signoff sim signoff/cupram.toml seq_bench seq_reset --corner tt`, 2026-12-26 15:41 UTC).

## CI over its 60 minutes on a slower machine (design review DR-17)
- Symptom: on another 8-core machine, about 1.5 times slower, the access bench took 24.5 minutes
  at tt 125 C and was stopped by its 25-minute guard at five of its first six conditions, and the
  function bench took 80 minutes or more a corner; the whole CI could not end inside 120 minutes.
  Here too, the old 522 ns access deck at tt was stopped by its 25-minute guard at both
  temperatures on a loaded machine (2026-12-26 14:46 to 15:11 UTC).
- Cause: guards set near a run's own length, and benches that did more than their rows need.
- Fix: every guard at least twice the slowest run seen in any CI (README, CI time); and cuts, each
  measured:
  - access deck: the six read histories and two writes in 19 CLK edges, 382 ns in place of 522;
  - operating point: .ic on one node of each storage pair in place of both (306 in place of 612
    nodes): the access deck's operating point at tt 1.08 V -40 C, run alone by hand with
    `rusage` (2026-12-26 15:45 UTC, eight runs sharing the machine), took 287 Newton iterations
    and 38 s in place of 508 and 88 s; every storage node at the same state (within 3 nV);
  - hold bench: one DC sweep of 261 points in place of 461 (the supply ramp piecewise linear,
    fine only where the sense amplifiers' latches first lift; the cells released over 50 points
    in place of 100): 912 Newton iterations against 1396 on sf_cold's third sample; samples 1 to
    6 at sf_cold and at ss_cold gave vret_mv within 0.006 mV and hnm_mv within 0.071 mV of the
    old sweep (`signoff sim signoff/cupram.toml hold_margin --corner C --samples 6`, both forms,
    15:35 to 15:50 UTC).
  - function deck at trtol 20 (the truncation test 2.9 times looser than the default): 39.6
    against 53.4 CPU minutes at tt, 512 of 512 bits both, t_wake 45.345 against 45.335 ns, vret
    and vddp_ret the same, the word line's sampled peak during wake 3.224 against 3.271 mV (15:35
    UTC, both forms at once); power deck: 16.9 against 22.0, active current within 0.14 %;
    design-review decks: 6.6 against 8.6, 14.7 against 20.2, 5.8 against 7.7, the same bits
    (16:41 UTC). The access deck keeps the default: its rows are times;
  - access deck at a 1 ns maximum step in place of 200 ps: 21 % fewer time points, every printed
    figure within 0.19 % at tt -40 C and ss_cold 125 C (17:33 UTC, against the CI run of 17:05);
  - the model's own checks as a bench of their own, without the transistor read, so that the
    planted fault on them reruns about 1.3 CPU minutes a corner in place of 5.
- Then: the CI run of 2026-12-26 18:02 UTC (a clean clone, all of the above and the model, logic,
  flow and setup/hold benches) took 85 minutes, 590.7 CPU minutes. The function deck at trtol 20
  stopped there with "timestep too small" at ss_cold (672 ns in, the CEN pin driver's inner node)
  and at ff_hot; it is back at the default truncation test. The function row at five corners
  (about 260 CPU minutes at the default) and the access rows at ten conditions (146) take about
  400 of the 480 CPU minutes that 8 cores give in an hour. Not met; ci_time stays in
  signoff/pending. Not yet tried: the benches ordered so that the long single runs start first
  (reset_write, 16 minutes, started last in that run).

## Hot retention current over its 2000 nA stretch (design review R7)
- Symptom: the power bench reads 4755.0 nA in retention at ff_hot (1.32 V, 125 C) against the
  stretch row's 2000 nA (extracted column, CI of 2026-12-26 06:30 UTC); 18.0 nA at tt.
- Cause: a DC split of the retention current (the whole macro at its retention point, each
  block's supply on its own 0 V source, the hold bench's continuation; the sequencer from a 2 us
  transient into retention; by hand on a copy, 2026-12-26 16:45 to 17:10 UTC), 4726.4 nA at
  ff_hot (0.6 % under the power bench) and 18.19 nA at tt: HP off 1521.9 nA, HPT 15.9, HA 488.5,
  DR 571.3, the headers' wells 50.4; the sequencer 1159.5, the 16 output latches 659.8, the
  power gate's drivers 188.8, the STROBE isolation gates 70.3. VDDA sits at 1081 mV and VDDP at
  128 mV. The always-on kit cells alone draw 2078.4 nA, over the stretch with every header and
  the array at zero; at 125 C on the fast corner the headers' off current is subthreshold and
  hardly depends on the drain voltage, so a longer or stacked header buys about 20 % at equal
  on-current.
- Attempts (each by the DC split at ff_hot): HP 486/0.25 um, the same on-current at ss 125 C as
  360/0.18: 4502.2 nA; two 1/0.13 um diodes in series for DR: 4596.7 nA with VDDA at 860 mV, and
  the hold margin's mean - 4 sigma down to 97.4 mV at ss_cold and 116.2 mV at fs_hot (6 samples;
  297.7 and 263.8 in CI); HA 140/0.25 um: 4717.0 nA (DR takes over what HA no longer leaks). HP
  and DR together: 4360.4 nA by the split, 4346.2 nA on the power bench at ff_hot (`signoff sim
  signoff/cupram.toml power --corner ff_hot` on the copy), 17.31 nA at tt.
- Fix: none adopted. The best attempt saves 8.6 % for a 1.9 times larger HP and half the hold
  margin at the slow corners; reaching 2000 nA needs always-on logic other than the kit's cells
  on sg13_lv. The row stays unmet with its figure (signoff/pending, retention_hot).
