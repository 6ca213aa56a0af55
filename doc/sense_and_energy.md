# Sense timing and active current (schematic)

Figures from single runs on the schematic (xschem leaves, SPICE upper levels with estimated
wire loads), 2026-12-25. Commands are run from the project's root after `make all`.

## Sense timing (architecture, sections 2 and 3; design review DR-13 to DR-16)

The SAE chain (xschem/sae_delay.sch: two long-channel stages, L = 0.6 um in the runs of this
section and 0.8 um now, see the next section, then two short ones) starts at WLEN, so EN's clock-to-Q after an idle cycle delays SAE as it delays the word
line. SAE is set by the chain and held by its own latch (a22oi: SAE = RD and DLY, or SAE and
CLKW) until CLK falls; it is the read's done bit: WLEN = EN and CLK and CLKW and SAEB, so the
word line ends once SAE fires, and DLY falling cannot clear SAE (no ring). STROBE = RD and
(WLEN or SAE) and CLK opens before the amplifiers fire (SO sits at 0 until it resolves) and closes
at CLK falling, before SAE clears at CLKW falling. The sense amplifier isolates its inputs first
(pass gates on SAE) and turns its tail on two inverters later (SAED); its output is a NOR with
not SAE, so SO is 0 while SAE is low and no output gate conducts on a mid-rail latch node.

Access bench (benches/access.sp, six reads: after a write of 0 and of 1, after an idle cycle
(1 and 0), first after a wake-up and first after RST_N release; near column 0 and far column
15), `signoff sim signoff/cupram.toml access --corner C --at vdd=1.08 --at temp=T`:

| corner, temp | t_access worst (read) | CLK to SAE worst | split at SAE, least | far split 90 mV to SAE, least | WLEN to WL, largest |
|---|---|---|---|---|---|
| ss_cold, -40 C | 2.923 ns (reset_1) | 1.996 ns | 317 mV | 0.182 ns | 0.539 ns |
| ss_cold, 125 C | 2.999 ns (reset_1) | 2.118 ns | 464 mV | 0.342 ns | 0.529 ns |
| sf_cold, -40 C | 2.371 ns | 1.649 ns | 366 mV | 0.198 ns | 0.431 ns |
| tt, -40 C | 2.340 ns | 1.628 ns | 441 mV | 0.204 ns | 0.425 ns |
| fs_hot models, -40 C (run by hand, see below) | 2.342 ns | 1.616 ns | 521 mV | 0.209 ns | 0.416 ns |

All 96 bits right, one word-line pulse per read, SO of both columns right when STROBE falls, at
each. The fs_hot row is the sf_cold run's deck with the fs MOS models and best-case R and C
(`ngspice -b run.sp` by hand, diode models left at typical), not a signoff run. sf_cold at 125 C stopped with "timestep too small" 1.9 ns after the last read's edge (on
the CEN pin driver's node), as ff_hot -40 C did 10.4 ns in; tt, ff_hot and fs_hot at 125 C were
not run with this circuit. doc/access_read.png
shows the first read after an idle cycle at sf_cold -40 C (schematic). Reads of 1 are the slow ones (Q waits for SO); reads of 0 take 1.69 to 1.92 ns.

Sizing of the chain (ss_cold, -40 C, where the guard in time is smallest): L = 0.6 um with the
first control (SAE through a NAND4 window) gave 0.137 to 0.148 ns from the far split reaching
90 mV to SAE, under the 0.15 ns asked (DR-16); L = 0.65 um gave 0.163 to 0.180 ns, then 0.215
to 0.228 ns once the control's SAE path changed (latch and done bit); L = 0.6 um with the present
control gives 0.182 to 0.197 ns. The time rule binds: at about 1.3 V/ns, 0.15 ns past the need
is already three times the need in volts.

### On the extracted column at reltol 1e-4 (2026-12-26)

With the whole-macro decks at reltol 1e-4 and every storage pair started by .ic, the access bench
on the extracted column at ss_cold 1.08 V -40 C (by hand on signoff's run deck, the circuit
before the energy steps, the chain stages plain inverters) gave, for L = 0.6, 0.65 and 0.7 um:
far split at 90 mV to SAE 0.059, 0.096 and 0.135 ns; split at SAE 142.6, 176.1 and 211.2 mV;
t_access 3.076, 3.107 and 3.141 ns; 96 of 96 bits each. The figures at reltol 1e-3 had been
optimistic (0.182 ns above). L = 0.8 um was taken. The CI run of 2026-12-26 01:30 UTC, with the
energy steps of the next section in (the chain's first stage a NAND with the read enable):

| corner | t_access -40 / 125 C | split at SAE, least (mV) | far split 90 mV to SAE, least (ns) |
|---|---|---|---|
| tt | 2.486 / 2.637 ns | 437.6 / 653.2 | 0.274 / 0.506 |
| ss_cold | 3.075 / 3.244 ns | 314.0 / 520.3 | 0.242 / 0.503 |
| ff_hot | 1.995 / 2.170 ns | 567.9 / 752.8 | 0.289 / 0.502 |
| sf_cold | 2.487 / 2.639 ns | 404.4 / 594.7 | 0.288 / 0.515 |
| fs_hot | 2.492 / 2.661 ns | 459.4 / 699.4 | 0.258 / 0.497 |

96 of 96 bits, one word-line pulse a read and SO right at STROBE at all ten; sigma of the offset
as used 15.45 mV (ff_hot 125 C), read current sigma/mean 0.078 (ss_cold -40 C), so the goal
sense_margin is 314.0 x (1 - 4 x 0.078) - 4 x 15.45 = 154.3 mV.

Sigmas for the goal sense_margin (split x (1 - 4 sigma/mean of I_read) - 4 sigma of offset):
- sense amplifier offset as used (benches/sa_offset.sp: pass gates, a bitline discharging through
  SAE, 15 other amplifiers' load on SAE), 30 samples at ff_hot, 1.08 V, 125 C: sigma 15.3 mV
  (nominal offset 0.3 mV); `signoff sim signoff/cupram.toml sa_offset --corner ff_hot --at vdd=1.08 --samples 30`
- cell read current (benches/read_current.sp), 30 samples, 1.08 V: sigma / mean 0.091 at
  ss_cold -40 C (20.4 to 29.1 uA), 0.085 sf_cold, 0.077 ss 125 C, 0.076 tt, 0.065 fs_hot,
  0.062 ff_hot; `signoff sim signoff/cupram.toml read_current --corner C --at vdd=1.08 --samples 30`
- at ss_cold -40 C: 317 x (1 - 0.364) - 61.1 = 140 mV (at least 30).

Planted fault tests/faults/sa_latch_width.patch (latch input MN2 0.7 um against 1.0 um): on a
patched copy, `signoff sim signoff/cupram.toml sa_offset --corner C --at vdd=1.08 --samples 0`
gave a nominal offset of 40.5 (tt), 35.3 (ss_cold), 51.6 (ff_hot), 34.8 (sf_cold) and 49.5 mV
(fs_hot) against the row's +-5 mV; the clean design gives -0.60, 1.81, 0.32, -0.57 and 0.04 mV.

## Active current (architecture, section 3)

Energy split deck: benches/power_split.sp on benches/cupram_split.spice (both typed out by
benches/gen_power_split.py from the top level), the power bench's 16 cycles of alternating write
and read at 50 MHz, tt, 1.2 V, 27 C; each block's supply through a 1 mohm resistor; the blocks
add up to the VDD pin within 0.01 % in every run. `signoff sim signoff/cupram.toml power_split --corner tt`
(the first circuit's column from the same deck run by hand on its netlists).

| block (uA at tt) | first circuit | SA NOR, WL pulse | + data clock gate, precharge, one delay cell | + one STROBE isolation, no Q buffer | plan's budget |
|---|---|---|---|---|---|
| sequencer (VDD) | 7.4 | 7.4 | 7.5 | 7.5 | with control |
| output latches and Q (VDD) | 29.4 | 25.9 | 26.0 | 18.7 | with SA |
| clock, input registers (VDDP) | 37.4 | 37.1 | 30.8 | 30.9 | 29 (0.7 pJ) |
| control and SAE chain | 32.0 | 28.8 | 25.9 | 24.0 | 10 with the sequencer (0.25 pJ) |
| decoder and word lines | 4.0 | 4.0 | 4.0 | 4.0 | 8 (0.2 pJ) |
| precharge: bitlines | 20.7 | 20.4 | 19.8 | 19.7 | 21 with the write drivers (0.5 pJ) |
| write drivers' logic | 6.1 | 6.0 | 5.9 | 5.9 | |
| sense amplifiers | 19.6 | 14.0 | 14.1 | 14.2 | 17 with latches and Q (0.4 pJ) |
| cells (VDDA, behind HA) | 0.42 | 0.45 | 0.48 | 0.47 | |
| VDD pin | **157.2** | **144.1** | **134.6** | **125.4** | 90 (2.1 pJ) |
| energy a cycle | 3.77 pJ | 3.46 pJ | 3.23 pJ | 3.01 pJ | 2.1 pJ |

By rail in the last column: VDDP behind the headers 98.7 uA, VDDA behind HA 0.47 uA, VDD logic
(sequencer and output latches) 26.2 uA. The power bench itself (`signoff sim signoff/cupram.toml
power --corner tt`) read 157.5 uA on the first circuit, 143.1 uA after the first step and
125.2 uA on the last (retention 21.7 nA). The limit is 120 uA; the plan asks at most 100 uA on
the schematic: not met.

### Energy split on the present deck, and the cuts of design review R1 (continued)

The split deck now types the column out without estimated wire loads (the drawn column's wiring is
in the power bench's extracted netlist only), so its figures sit about 20 uA under the power
bench's. Each column below is one run of benches/power_split.sp by hand (`ngspice -b` from a copy
with a 1 mohm resistor on each cell of the control block, the output latches and the register
groups as well; that probe copy is not committed), tt, 1.2 V, 27 C, reltol 1e-3, gear, KLU, schematic
column; the step 1 run at reltol 1e-4 and abstol 0.1 nA, step 2 at abstol 0.1 nA (see Design
failures, "Energy split deck: timestep too small at the first read").

| block (uA at tt) | before | step 1 | step 2 | step 3, taken back |
|---|---|---|---|---|
| sequencer (VDD) | 7.49 | 7.33 | 7.46 | 7.47 |
| output latches and Q (VDD) | 18.66 | 10.71 | 10.71 | 10.77 |
| clock, input registers (VDDP) | 30.99 | 31.82 | 22.69 | 18.71 |
| control and SAE chain | 22.89 | 17.83 | 18.36 | 18.79 |
| decoder and word lines | 3.54 | 3.57 | 3.53 | 3.54 |
| precharge: bitlines | 11.53 | 12.15 | 12.08 | 12.04 |
| write drivers' logic | 5.81 | 5.88 | 5.96 | 6.02 |
| sense amplifiers | 13.72 | 13.40 | 13.76 | 13.71 |
| cells (VDDA, behind HA) | 0.46 | 0.45 | 0.37 | 0.44 |
| VDD pin | **115.07** | **103.14** | **94.89** | **91.48** |
| power bench, extracted column | 134.99 (CI 19:17) | 123.68 (123.19 at reltol 1e-4) | 114.59 (reltol 1e-4) | stopped |

Step 1 (output latch, control): the kit latch with its isolation NAND and inverter (1.0 uA a bit)
became xschem/q_latch.sch inside xschem/out_latch.sch: a clocked inverter on SO (its data devices
as wide as the nand2_1 input the sense amplifier's dummy matches), a clocked keeper, and Q as a
NOR of the storage node and reset, two gates from SO to Q where there were six; the local GB is a
small NAND of STROBE and ISO_N (0.49 uA a bit with Q's 10 fF and the NAND). In the control: the SAE chain's
first stage a NAND with RDN, so the chain runs in reads only (1.98 to 1.05 uA); the control
clocked by the registers' CLKP buffer instead of an inverter pair of its own (2.2 uA, of which
1.2 came back on CLKP); PRE_N's inv_8 an inv_4 (with the nand2_1 before it, 5.30 to 4.12 uA); WE's
buf_4 a buf_2, STROBE's inv_4 an inv_2. Step 2 (data registers): the 16 kit registers clocked at
write edges (15.5 uA) became q_latch cells open while DG = not (CLKDG or WE) is high, so they
close at the write edge and open only once WE has fallen: 5.35 uA, with 1.62 uA in the clock
gate (3.75 before, it now drives one NOR) and about 3 uA in the DG and DGB drivers. Step 3 made
CE_R, WR_R and A latches too (open while neither CLKP nor PRE_N is high): 3.4 uA less in the split,
but the power bench and the access bench stopped with "timestep too small" on the CEN pin
driver's node, and it was taken back.

The control block by cell (uA at tt, same runs):

| cell | before | step 2 |
|---|---|---|
| CLK buffer (inv_2, inv_4) | 2.22 | on CLKP |
| delay cell (CLKW) | 1.61 | 1.63 |
| ACT register | 0.83 | 0.84 |
| PRE_N: or2, nand2, inverter | 0.79, 1.75, 3.54 (inv_8) | 0.81, 1.03, 3.10 (inv_4) |
| WLEN: nand4, inv_2 | 1.30, 1.86 | 1.31, 1.79 |
| WE: nor2, buf | 0.29, 1.55 (buf_4) | 0.26, 1.57 (buf_2, 5 fF more) |
| SAE chain | 1.98 | 1.08 (reads only) |
| SAE latch (a22oi), inv_4 | 0.81, 2.04 | 0.80, 2.06 |
| STROBE: nand2, nand3, inverter | 0.36, 0.62, 0.54 (inv_4) | 0.37, 0.43, 0.44 (inv_2) |
| EN, RD and their inverters | 0.78 | 0.84 |

What remains is mostly load: PRE_N's 16 precharge gates, SAE's 16 amplifiers, WLEN's predecoder
and chain, WE's 16 write drivers; the delay cell and the ACT register switch every cycle.

Sense timing after the steps, access bench on the extracted column at ss_cold, 1.08 V, -40 C
(`signoff sim signoff/cupram.toml access --corner ss_cold --at vdd=1.08 --at temp=-40`):

| | before (a copy of the commit before step 1) | step 1 | step 2 |
|---|---|---|---|
| t_access worst | 3.157 ns (wake_1) | 3.016 ns (wake_1) | 3.016 ns (wake_1) |
| split at SAE, least | 163.0 mV | 180.5 mV | 180.5 mV |
| far split 90 mV to SAE, least | 0.088 ns | 0.104 ns | 0.104 ns |
| bits right, WL pulses, SO at STROBE | 96, 1, 6 | 96, 1, 6 | 96, 1, 6 |

The guard of design review DR-16 (at least 0.15 ns, own row sense_need_to_sae) was already missed
on the extracted column before these steps (Design failures, "Sense guard on the extracted column");
the chain's new first stage is 24 ps slower than the inverter it replaced (ss_cold -40 C, a block
run of the two chains), which gives the 16 ps more. Reads of 1 gain about 0.14 ns from the output
latch's two gates.

After step 2 (the committed circuit), tt 1.2 V 27 C unless named:
- power bench, extracted column: 114.59 uA active, 18.0 nA retention
  (`signoff sim signoff/cupram.toml power --corner tt`, reltol 1e-4); limit 120 uA met, the
  design target of 110 uA (10 uA under the limit) missed by 4.6 uA;
- access bench, extracted column, ss_cold 1.08 V -40 C: 3.016 ns, 96 bits, guard 0.104 ns (table
  above);
- column_rw (`signoff sim signoff/cupram.toml column_rw sa_offset --corner tt`): 8 of 8;
  sa_offset nominal -0.41 mV at 1.08 V, sigma 15.77 mV over 30 samples at tt (the sense amplifier
  and its dummy are unchanged; SO's load is the new latch's input, sized as the nand2_1 input the
  dummy matches);
- function bench (`signoff sim signoff/cupram.toml macro_function --corner tt`): 512 of 512 bits,
  wake-up 45.34 ns, highest word line in wake 6.6 mV.

Next levers, largest first: CE_R, WR_R and A as latches (3.4 uA in the split; taken back for the
solver stops on the CEN pin driver's node, which are not traced); the sequencer's flops, clocked
every cycle although its state changes only at mode changes (7.5 uA, rtl/cupram_seq.sv); the sense
amplifier's enable inverters, which drive 3 um of NOR enables in each of 16 amplifiers on every
read (part of the amplifiers' 13.7 uA; a change to the drawn column); the delay cell and the ACT
register, switched every cycle (2.5 uA).

The split deck as signoff runs it (`signoff sim signoff/cupram.toml power_split --corner tt`,
reltol 1e-4) puts the extracted bitcell in every column, with the column's own wiring left out,
and reads on the circuit after step 2: sequencer 7.33, output latches and Q 10.72, clock and input
registers 22.55, control and SAE chain 18.25, decoder and word lines 5.27, precharge 19.90, write
drivers' logic 6.12, sense amplifiers 14.09, cells 0.91 uA; VDD pin 105.13 uA (2.52 pJ a cycle),
the blocks adding up within 0.009 %. Against the plan's budget: control with the sequencer 25.6
(about 10), output latches and sense amplifiers 24.8 (17), clock and registers 22.6 (29),
precharge and write drivers 26.0 (21), decoder 5.3 (8). The by-hand runs above keep the schematic
bitcell, whose bitlines and word lines carry less, hence their lower precharge and decoder figures.
