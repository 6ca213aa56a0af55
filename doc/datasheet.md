# cupram datasheet

cupram is a 16-word by 16-bit single-port static RAM, a hard macro for IHP SG13G2 built from the
kit's sg13_lv MOS devices and standard cells. It holds register and state storage: one word is
read or written every cycle of a 50 MHz clock, and a retention mode keeps the data at a lowered
array voltage from -40 to 125 C with a wake-up of under 100 ns. There is no trim and nothing to
calibrate.

Every figure in this document names the run that made it and the view it was simulated on:
**extracted** (the drawn bitcell and bit column, Magic extraction with capacitance only, in every
column of the array; every other block as its schematic), **schematic**, or **model** (the
real-number SystemVerilog model, model/cupram.sv).

## 1. Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 50 MHz; CEN, WEN, A and D are sampled on its rising edge |
| RST_N | in | reset, active low: asynchronous assert, released through a two-flop synchroniser |
| CEN | in | 0: access this cycle; 1: no operation |
| WEN | in | 0: write D to word A; 1: read word A |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| PD | in | 1: retention (power down); asynchronous, synchronised on CLK |
| Q[15:0] | out | read data, for up to 10 fF each; held until the next read; 0 after reset |
| READY | out | 1: the next rising edge of CLK may start an access |
| VDD, VSS | supply | 1.08 to 1.32 V |

## 2. Operation

An access takes one cycle. The rising edge of CLK at which CEN = 0 and READY = 1 starts it;
CEN = 1, or READY = 0, is no operation (no word line fires and Q holds). A write stores D in word
A in that cycle. A read drives the word on Q within the access time t_acc after the edge, and Q
then holds it until the next read.

```
            edge k (read A1)        edge k+1 (write A2)     edge k+2 (idle)
CLK      ___/~~~~~~~~~\_________/~~~~~~~~~\_________/~~~~~~~~~\______
CEN      ~~\___________________________________/~~~~~~~~~~~~~~~~~~~~~~
WEN      ~~~~~~~~~~~~~~~~~~~~~\___________________/~~~~~~~~~~~~~~~~~~~
A        =X=== A1 ============X=== A2 ===============================
D        ======================X=== D2 ============X=================
            |<-- t_acc -->|
Q        ===X//////////////X======= word A1 (held) ===================
            |<t_oh>|
READY    ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
```

- Inputs: CEN, WEN, A and D must be stable from t_su before to t_h after each rising edge of CLK
  at the pins (section 4). The input registers are clocked through a buffer inside the macro, so
  an input that changes with CLK's edge at the pin is taken as the next cycle's value: give the
  hold time.
- Output: in a read, Q leaves the last word once the output latch opens (t_oh after the edge,
  the output hold) and is unknown until t_acc: a bit that keeps its value can pass through 0 on
  the way (the latch opens onto the sense amplifier's output, which rests at 0 until it has
  resolved). Sample Q no earlier than t_acc after the edge, and count on the old word only until
  t_oh. A read of 0 settles as soon as the latch opens, before the sense amplifier resolves; a
  read of 1 waits for it, so t_acc is the worst over data and read histories.

### Power modes

| mode | entered by | what holds |
|---|---|---|
| ACTIVE | reset released, or wake-up done | headers on, READY = 1 |
| ENTRY | PD = 1 seen by the synchroniser at edge N | READY falls at edge N (an access admitted at N completes); word lines and write drivers are held off and the outputs isolated at N+1; the headers turn off at N+2 |
| RETENTION | edge N+2 | the periphery rail floats; the array rail sits at its retention point, held by a diode-connected PMOS; Q and READY are driven from VDD; Q holds |
| WAKE | PD falling | the array header and a trickle header turn on at once; the main header at the edge where the synchroniser shows PD = 0; READY rises at the next edge |

```
PD      ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____________________________
CLK     _/~\_/~\_/~\_/~\_/~\_/~\_/~\_______________/~\_/~\_/~\_/~\_/~\_/~\_
              s1  N  N+1 N+2          (CLK may stop)   s1  s2  HP  READY
READY   ~~~~~~~~~\______________________________________________/~~~~~~~~~~
VDDP    ~~~~~~~~~~~~~~~~~~~~~\___ floats _________/~~~~~~~~~~~~~~~~~~~~~~~~
VDDA    ~~~~~~~~~~~~~~~~~~~~~\__ retention point _/~~~~~~~~~~~~~~~~~~~~~~~~
                                               |<---- t_wake ---->|
```

- CLK must run for 5 cycles after PD rises; then it may stop (held low). CLK must run during
  wake-up. Data survive CLK toggling in retention, but the retention current is specified with
  CLK held low and the inputs static.
- A PD pulse shorter than the synchroniser is either missed or completes entry and then wakes;
  both end in ACTIVE with the data intact.
- RST_N low sets READY and Q to 0 at once and admits no access at the next edge; an access already
  admitted completes. The array is never written by a reset: a reset keeps the data. In
  retention RST_N low turns the three headers on at once and releases the word lines only at the
  second CLK edge after it, so the periphery has a whole cycle on the main header first; CLK must
  run for the macro to leave retention this way too.

## 3. Operating range

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| clock | 50 MHz, high 10 ns |
| load on each Q | up to 10 fF |

Sign-off corners (the locked limits): tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V,
125 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 125 C); the access rows at 1.08 V and -40 and
125 C at each; the margins at 1.08 V with 30 fixed-seed mismatch samples.

## 4. Timing

All figures at the pins, CLK rising at 50 %, 10 fF on each Q; from the CI run named in section 5
(the CI run of 2026-12-26 18:02 UTC). The access and output rows are judged at 1.08 V and -40 and 125 C at each process
corner (the slowest supply); the setup and hold rows at each corner's own supply and temperature.

| figure | symbol | tt | ss_cold | ff_hot | sf_cold | fs_hot | limit |
|---|---|---|---|---|---|---|---|
| access time, worst of six reads, 1.08 V, -40 and 125 C | t_acc | 2.621 ns | 3.223 ns | 2.158 ns | 2.625 ns | 2.643 ns | at most 4.0 ns |
| output hold, smallest of six reads, 1.08 V, -40 and 125 C | t_oh | 1.324 ns | 1.655 ns | 1.063 ns | 1.332 ns | 1.336 ns | at least 0.3 ns |
| input setup, worst pin and edge | t_su | 0.089 ns | 0.146 ns | 0.071 ns | 0.117 ns | 0.120 ns | at most 0.5 ns |
| input hold, worst pin and edge | t_h | 0.258 ns | 0.398 ns | 0.197 ns | 0.346 ns | 0.331 ns | at most 0.5 ns |

- **Access time t_acc** is the worst over six read histories (after a write of 1 and of 0, after
  an idle cycle with a 1 and with a 0, the first read after wake-up and the first after RST_N
  release) and over the near and far column (Q0 and Q15): the later of CLK at 50 % to each Q bit's
  last crossing of 50 %. A read of 0 settles as soon as the output latch opens onto the sense
  amplifier's output, which rests at 0 until SAE fires, so it reads early (1.390 ns after a write
  at tt 1.08 V 125 C); a read of 1 waits for the sense amplifier (2.535 ns in the same read
  history): the access time is a read of 1.
- **Output hold t_oh** is CLK rising to the first change of any Q in a read, the smallest over the
  same six reads. In a read, Q leaves the last word when the output latch opens (STROBE), before
  the sense amplifier has resolved, and is unknown until t_acc: a bit that is 1 in both the last
  and the new word falls to 0 when STROBE opens and rises again once SAE fires (at ss_cold 1.08 V
  -40 C, in the read that repeats the last read's word 0xFFFF, every Q bit falls at 1.673 ns and
  is back at 2.883 ns). A host
  flop that samples Q on the next rising edge of CLK needs a hold time under t_oh; a host that
  samples Q early must wait t_acc. At the fastest crossing of the ranges, ff at 1.32 V and -40 C,
  outside CI: t_oh 0.693 ns, t_acc 1.331 ns (`signoff sim sweeps/crossings.toml access --corner
  ff_cold_highv`, 2026-12-26 16:16 UTC, extracted column).
- **Setup t_su and hold t_h** of CEN, WEN, A and D against CLK rising at the pins: the input
  registers with the macro's clock buffer and their loads (benches/setup_hold.py), each pin and
  each data edge found by bisection to 10 ps; the worst pin is given (per pin in the run's
  folder). The registers' clock passes a buffer inside the macro, so the capture edge at the
  registers is later than CLK at the pin: an input that changes with CLK's edge at the pin is
  taken as the next cycle's value, and a host must hold its inputs t_h after the edge. A negative
  setup means that the input may arrive that long after the edge; a negative hold, that it may
  change that long before the edge. The model (model/cupram.sv) turns an input that breaks setup or hold into an unknown word.

![access time against temperature](access_corners.png)

![a read at the slowest condition](access_read.png)

## 5. Every row of the specification

<!-- rows: typed out by scripts/datasheet.py from one sign-off run; do not edit by hand -->
Figures of the CI run of 2026-12-26 18:02 UTC (.ci/run on a clean clone). A row's figure is given at each condition it was judged at; stretch rows gate nothing.

| row | what | limit | unit | figure (condition) | view |
|---|---|---|---|---|---|
| function_typical | Checkerboard, inverse, retention, wake-up, read-back: bits correct at typical | 512 | bits | 512 (tt) | extracted column, schematic periphery |
| function | Checkerboard, inverse, retention, wake-up, read-back: bits correct at every corner | 512 | bits | not measured | extracted column, schematic periphery |
| wake_up | Wake-up, PD falling to READY with data intact | at most 100 | ns | not measured | extracted column, schematic periphery |
| access_time | Access time, CLK to valid Q, 1.08 V, extracted column | at most 4 | ns | 2.473 (tt temp=-40 vdd=1.08); 2.621 (tt temp=125 vdd=1.08); 3.063 (ss_cold temp=-40 vdd=1.08); 3.223 (ss_cold temp=125 vdd=1.08); 1.984 (ff_hot temp=-40 vdd=1.08); 2.158 (ff_hot temp=125 vdd=1.08); 2.477 (sf_cold temp=-40 vdd=1.08); 2.625 (sf_cold temp=125 vdd=1.08); 2.478 (fs_hot temp=-40 vdd=1.08); 2.643 (fs_hot temp=125 vdd=1.08) | extracted column, schematic periphery |
| access_time_3ns | Access time, stretch | at most 3 (stretch) | ns | 2.473 (tt temp=-40 vdd=1.08); 2.621 (tt temp=125 vdd=1.08); 3.063 (ss_cold temp=-40 vdd=1.08); 3.223 (ss_cold temp=125 vdd=1.08); 1.984 (ff_hot temp=-40 vdd=1.08); 2.158 (ff_hot temp=125 vdd=1.08); 2.477 (sf_cold temp=-40 vdd=1.08); 2.625 (sf_cold temp=125 vdd=1.08); 2.478 (fs_hot temp=-40 vdd=1.08); 2.643 (fs_hot temp=125 vdd=1.08) | extracted column, schematic periphery |
| model_agreement | Model access time against the extracted column, absolute error | at most 15 | % | 2.158 (tt vdd=1.08); 2.278 (ss_cold vdd=1.08); 1.874 (ff_hot vdd=1.08); 2.083 (sf_cold vdd=1.08); 2.026 (fs_hot vdd=1.08) | model against the extracted column |
| active_current | Average supply current, 50 MHz, alternating read and write | at most 120 | uA | 115.2 (tt) | extracted column, schematic periphery |
| retention_current | Supply current in retention | at most 150 | nA | 17.87 (tt) | extracted column, schematic periphery |
| retention_current_hot | Supply current in retention, fast corner, 125 C (stretch) | at most 2000 (stretch) | nA | 4720 (ff_hot) | extracted column, schematic periphery |
| rnm_mean_tt | Read noise margin of the extracted cell at 1.08 V: mean at tt (the goal rnm_m4s_tt binds mean - 4 sigma) | at least 30 | mV | 188 (tt vdd=1.08, mean of 30 samples) | extracted cell |
| rnm_sigma_tt | Read noise margin of the extracted cell at 1.08 V: sigma at tt, measured for the goal rnm_m4s_tt | no limit (stretch) | mV | 11.29 (tt vdd=1.08, sigma of 30 samples) | extracted cell |
| rnm_mean_ss_cold | Read noise margin of the extracted cell at 1.08 V: mean at ss_cold (the goal rnm_m4s_ss_cold binds mean - 4 sigma) | at least 30 | mV | 217.5 (ss_cold vdd=1.08, mean of 30 samples) | extracted cell |
| rnm_sigma_ss_cold | Read noise margin of the extracted cell at 1.08 V: sigma at ss_cold, measured for the goal rnm_m4s_ss_cold | no limit (stretch) | mV | 10.72 (ss_cold vdd=1.08, sigma of 30 samples) | extracted cell |
| rnm_mean_ff_hot | Read noise margin of the extracted cell at 1.08 V: mean at ff_hot (the goal rnm_m4s_ff_hot binds mean - 4 sigma) | at least 30 | mV | 136.2 (ff_hot vdd=1.08, mean of 30 samples) | extracted cell |
| rnm_sigma_ff_hot | Read noise margin of the extracted cell at 1.08 V: sigma at ff_hot, measured for the goal rnm_m4s_ff_hot | no limit (stretch) | mV | 11.42 (ff_hot vdd=1.08, sigma of 30 samples) | extracted cell |
| rnm_mean_sf_cold | Read noise margin of the extracted cell at 1.08 V: mean at sf_cold (the goal rnm_m4s_sf_cold binds mean - 4 sigma) | at least 30 | mV | 230.5 (sf_cold vdd=1.08, mean of 30 samples) | extracted cell |
| rnm_sigma_sf_cold | Read noise margin of the extracted cell at 1.08 V: sigma at sf_cold, measured for the goal rnm_m4s_sf_cold | no limit (stretch) | mV | 11.31 (sf_cold vdd=1.08, sigma of 30 samples) | extracted cell |
| rnm_mean_fs_hot | Read noise margin of the extracted cell at 1.08 V: mean at fs_hot (the goal rnm_m4s_fs_hot binds mean - 4 sigma) | at least 30 | mV | 129.1 (fs_hot vdd=1.08, mean of 30 samples) | extracted cell |
| rnm_sigma_fs_hot | Read noise margin of the extracted cell at 1.08 V: sigma at fs_hot, measured for the goal rnm_m4s_fs_hot | no limit (stretch) | mV | 11.64 (fs_hot vdd=1.08, sigma of 30 samples) | extracted cell |
| wm_mean_tt | Write margin, bitline trip voltage at 1.08 V: mean at tt (the goal wm_m4s_tt binds mean - 4 sigma) | at least 100 | mV | 350.9 (tt vdd=1.08, mean of 30 samples) | extracted cell |
| wm_sigma_tt | Write margin, bitline trip voltage at 1.08 V: sigma at tt, measured for the goal wm_m4s_tt | no limit (stretch) | mV | 20.83 (tt vdd=1.08, sigma of 30 samples) | extracted cell |
| wm_mean_ss_cold | Write margin, bitline trip voltage at 1.08 V: mean at ss_cold (the goal wm_m4s_ss_cold binds mean - 4 sigma) | at least 100 | mV | 296.7 (ss_cold vdd=1.08, mean of 30 samples) | extracted cell |
| wm_sigma_ss_cold | Write margin, bitline trip voltage at 1.08 V: sigma at ss_cold, measured for the goal wm_m4s_ss_cold | no limit (stretch) | mV | 20.96 (ss_cold vdd=1.08, sigma of 30 samples) | extracted cell |
| wm_mean_ff_hot | Write margin, bitline trip voltage at 1.08 V: mean at ff_hot (the goal wm_m4s_ff_hot binds mean - 4 sigma) | at least 100 | mV | 410.9 (ff_hot vdd=1.08, mean of 30 samples) | extracted cell |
| wm_sigma_ff_hot | Write margin, bitline trip voltage at 1.08 V: sigma at ff_hot, measured for the goal wm_m4s_ff_hot | no limit (stretch) | mV | 21.06 (ff_hot vdd=1.08, sigma of 30 samples) | extracted cell |
| wm_mean_sf_cold | Write margin, bitline trip voltage at 1.08 V: mean at sf_cold (the goal wm_m4s_sf_cold binds mean - 4 sigma) | at least 100 | mV | 261.4 (sf_cold vdd=1.08, mean of 30 samples) | extracted cell |
| wm_sigma_sf_cold | Write margin, bitline trip voltage at 1.08 V: sigma at sf_cold, measured for the goal wm_m4s_sf_cold | no limit (stretch) | mV | 21.33 (sf_cold vdd=1.08, sigma of 30 samples) | extracted cell |
| wm_mean_fs_hot | Write margin, bitline trip voltage at 1.08 V: mean at fs_hot (the goal wm_m4s_fs_hot binds mean - 4 sigma) | at least 100 | mV | 450.4 (fs_hot vdd=1.08, mean of 30 samples) | extracted cell |
| wm_sigma_fs_hot | Write margin, bitline trip voltage at 1.08 V: sigma at fs_hot, measured for the goal wm_m4s_fs_hot | no limit (stretch) | mV | 20.32 (fs_hot vdd=1.08, sigma of 30 samples) | extracted cell |
| hnm_mean_tt | Hold noise margin at the DC retention voltage: mean at tt (the goal hnm_m4s_tt binds mean - 4 sigma) | at least 50 | mV | 387.1 (tt vdd=1.08, mean of 30 samples) | extracted cell and array, schematic power gate |
| hnm_sigma_tt | Hold noise margin at the DC retention voltage: sigma at tt, measured for the goal hnm_m4s_tt | no limit (stretch) | mV | 7.641 (tt vdd=1.08, sigma of 30 samples) | extracted cell and array, schematic power gate |
| hnm_mean_ss_cold | Hold noise margin at the DC retention voltage: mean at ss_cold (the goal hnm_m4s_ss_cold binds mean - 4 sigma) | at least 50 | mV | 329.1 (ss_cold vdd=1.08, mean of 30 samples) | extracted cell and array, schematic power gate |
| hnm_sigma_ss_cold | Hold noise margin at the DC retention voltage: sigma at ss_cold, measured for the goal hnm_m4s_ss_cold | no limit (stretch) | mV | 7.857 (ss_cold vdd=1.08, sigma of 30 samples) | extracted cell and array, schematic power gate |
| hnm_mean_ff_hot | Hold noise margin at the DC retention voltage: mean at ff_hot (the goal hnm_m4s_ff_hot binds mean - 4 sigma) | at least 50 | mV | 309.7 (ff_hot vdd=1.08, mean of 30 samples) | extracted cell and array, schematic power gate |
| hnm_sigma_ff_hot | Hold noise margin at the DC retention voltage: sigma at ff_hot, measured for the goal hnm_m4s_ff_hot | no limit (stretch) | mV | 8.093 (ff_hot vdd=1.08, sigma of 30 samples) | extracted cell and array, schematic power gate |
| hnm_mean_sf_cold | Hold noise margin at the DC retention voltage: mean at sf_cold (the goal hnm_m4s_sf_cold binds mean - 4 sigma) | at least 50 | mV | 366.3 (sf_cold vdd=1.08, mean of 30 samples) | extracted cell and array, schematic power gate |
| hnm_sigma_sf_cold | Hold noise margin at the DC retention voltage: sigma at sf_cold, measured for the goal hnm_m4s_sf_cold | no limit (stretch) | mV | 10.11 (sf_cold vdd=1.08, sigma of 30 samples) | extracted cell and array, schematic power gate |
| hnm_mean_fs_hot | Hold noise margin at the DC retention voltage: mean at fs_hot (the goal hnm_m4s_fs_hot binds mean - 4 sigma) | at least 50 | mV | 298 (fs_hot vdd=1.08, mean of 30 samples) | extracted cell and array, schematic power gate |
| hnm_sigma_fs_hot | Hold noise margin at the DC retention voltage: sigma at fs_hot, measured for the goal hnm_m4s_fs_hot | no limit (stretch) | mV | 8.532 (fs_hot vdd=1.08, sigma of 30 samples) | extracted cell and array, schematic power gate |
| logic_bench | Self-checking bench around the model: failed checks | at most 0 | count | 0 (tt) | model and sequencer RTL |
| logic_reset | Reset test in Icarus: unknown outputs after reset | at most 0 | count | 0 (tt) | model and sequencer RTL |
| logic_routed | Stock OpenROAD flow: routing violations | at most 0 | count | 0 (tt) | routed sequencer (kit cells) |
| logic_setup_slack | Worst setup slack, slow and fast corners, 5% derate | at least 0 | ns | 5.455 (tt) | routed sequencer (kit cells) |
| logic_hold_slack | Worst hold slack, slow and fast corners, 5% derate | at least 0 | ns | 0.1469 (tt) | routed sequencer (kit cells) |
| retention_vddp | VDDP where the function bench's 200 ns of retention start: the wake-up starts from a collapsed periphery | at most 600 | mV | not measured | extracted column, schematic periphery |
| wake_wl | DR-4: highest word-line voltage from PD falling to the first read, well under the access device's threshold | at most 100 | mV | not measured | extracted column, schematic periphery |
| sense_split | Smallest bitline split at SAE over six reads and both columns, at least the plan's need (30 mV + 4 sigma of offset); the goal sense_margin takes it for a weak cell | at least 90 | mV | 564.2 (tt temp=-40 vdd=1.08); 772 (tt temp=125 vdd=1.08); 431.7 (ss_cold temp=-40 vdd=1.08); 644.8 (ss_cold temp=125 vdd=1.08); 691.7 (ff_hot temp=-40 vdd=1.08); 843.2 (ff_hot temp=125 vdd=1.08); 504.3 (sf_cold temp=-40 vdd=1.08); 699.6 (sf_cold temp=125 vdd=1.08); 616.9 (fs_hot temp=-40 vdd=1.08); 823.4 (fs_hot temp=125 vdd=1.08) | extracted column, schematic periphery |
| sense_need_to_sae | DR-16: time from the far column's split reaching 90 mV to SAE, own row, smallest over six reads | at least 0.15 | ns | 0.3234 (tt temp=-40 vdd=1.08); 0.55 (tt temp=125 vdd=1.08); 0.3128 (ss_cold temp=-40 vdd=1.08); 0.5655 (ss_cold temp=125 vdd=1.08); 0.323 (ff_hot temp=-40 vdd=1.08); 0.533 (ff_hot temp=125 vdd=1.08); 0.335 (sf_cold temp=-40 vdd=1.08); 0.5578 (sf_cold temp=125 vdd=1.08); 0.3104 (fs_hot temp=-40 vdd=1.08); 0.543 (fs_hot temp=125 vdd=1.08) | extracted column, schematic periphery |
| read_histories | DR-13, DR-15: bits read right over six reads (after a write of 1 and of 0, after an idle cycle, first after wake-up and after RST_N release) | 96 | bits | 96 (tt temp=-40 vdd=1.08); 96 (tt temp=125 vdd=1.08); 96 (ss_cold temp=-40 vdd=1.08); 96 (ss_cold temp=125 vdd=1.08); 96 (ff_hot temp=-40 vdd=1.08); 96 (ff_hot temp=125 vdd=1.08); 96 (sf_cold temp=-40 vdd=1.08); 96 (sf_cold temp=125 vdd=1.08); 96 (fs_hot temp=-40 vdd=1.08); 96 (fs_hot temp=125 vdd=1.08) | extracted column, schematic periphery |
| wl_pulse | DR-14: word-line pulses of the read row in one read cycle (the pulse ends once SAE fires, and does not ring) | 1 | pulses | 1 (tt temp=-40 vdd=1.08); 1 (tt temp=125 vdd=1.08); 1 (ss_cold temp=-40 vdd=1.08); 1 (ss_cold temp=125 vdd=1.08); 1 (ff_hot temp=-40 vdd=1.08); 1 (ff_hot temp=125 vdd=1.08); 1 (sf_cold temp=-40 vdd=1.08); 1 (sf_cold temp=125 vdd=1.08); 1 (fs_hot temp=-40 vdd=1.08); 1 (fs_hot temp=125 vdd=1.08) | extracted column, schematic periphery |
| so_at_strobe | DR-14: reads in which SO of the near and far column still holds the value read when STROBE falls | 6 | reads | 6 (tt temp=-40 vdd=1.08); 6 (tt temp=125 vdd=1.08); 6 (ss_cold temp=-40 vdd=1.08); 6 (ss_cold temp=125 vdd=1.08); 6 (ff_hot temp=-40 vdd=1.08); 6 (ff_hot temp=125 vdd=1.08); 6 (sf_cold temp=-40 vdd=1.08); 6 (sf_cold temp=125 vdd=1.08); 6 (fs_hot temp=-40 vdd=1.08); 6 (fs_hot temp=125 vdd=1.08) | extracted column, schematic periphery |
| write_precharge_order | DR-9: in each of three writes the row's word line and WE fall before PRE_N falls (precharge on): the smallest gap | at least 0 | ns | 0.0936 (tt temp=-40 vdd=1.08); 0.1039 (tt temp=125 vdd=1.08); 0.1084 (ss_cold temp=-40 vdd=1.08); 0.1175 (ss_cold temp=125 vdd=1.08); 0.0808 (ff_hot temp=-40 vdd=1.08); 0.0899 (ff_hot temp=125 vdd=1.08); 0.0862 (sf_cold temp=-40 vdd=1.08); 0.0957 (sf_cold temp=125 vdd=1.08); 0.095 (fs_hot temp=-40 vdd=1.08); 0.1041 (fs_hot temp=125 vdd=1.08) | extracted column, schematic periphery |
| strobe_race | STROBE race, own row: at the write after a read, the control's RD falls before its OPEN rises (STROBE = RD and OPEN and CLK stays shut, Q keeps the last read); time between their 50 % crossings, at least the half-edges that meet there (RD's 10-90 % fall 46 ps, OPEN's rise 107 ps at ff_hot -40 C), so RD is at 10 % before OPEN leaves 10 % | at least 0.08 | ns | 0.1708 (tt temp=-40 vdd=1.08); 0.1939 (tt temp=125 vdd=1.08); 0.2009 (ss_cold temp=-40 vdd=1.08); 0.2229 (ss_cold temp=125 vdd=1.08); 0.1485 (ff_hot temp=-40 vdd=1.08); 0.1761 (ff_hot temp=125 vdd=1.08); 0.1885 (sf_cold temp=-40 vdd=1.08); 0.2071 (sf_cold temp=125 vdd=1.08); 0.1535 (fs_hot temp=-40 vdd=1.08); 0.1842 (fs_hot temp=125 vdd=1.08) | extracted column, schematic periphery |
| output_hold | DR-18: output hold, CLK rising to the first change of any Q, the smallest over six reads and both columns: Q leaves the last word when STROBE opens; at least a host flop's hold with 0.2 ns of clock skew on top (0.3 ns) | at least 0.3 | ns | 1.339 (tt temp=-40 vdd=1.08); 1.324 (tt temp=125 vdd=1.08); 1.673 (ss_cold temp=-40 vdd=1.08); 1.655 (ss_cold temp=125 vdd=1.08); 1.063 (ff_hot temp=-40 vdd=1.08); 1.074 (ff_hot temp=125 vdd=1.08); 1.351 (sf_cold temp=-40 vdd=1.08); 1.332 (sf_cold temp=125 vdd=1.08); 1.338 (fs_hot temp=-40 vdd=1.08); 1.336 (fs_hot temp=125 vdd=1.08) | extracted column, schematic periphery |
| sa_offset_sigma | Sense amplifier offset as used (pass gates, moving bitline), sigma of 30 samples, for the goal sense_margin | no limit (stretch) | mV | 15.38 (ff_hot vdd=1.08, sigma of 30 samples) | extracted column |
| iread_sigma_rel | Read current of the bitcell, sigma / mean of 30 samples, for the goal sense_margin (a 4 sigma weak cell) | no limit (stretch) | 1 | 0.08045 (ss_cold vdd=1.08, sigma/mean of 30 samples) | extracted column |
| entry_edge | DR-5: a write on the retention entry edge completes and reads back after wake: bits correct | 16 | bits | 16 (tt) | extracted column, schematic periphery |
| reset_write | DR-6: RST_N 0.5 ns after a write edge, then every word read back: bits correct | 256 | bits | 256 (tt) | extracted column, schematic periphery |
| reset_admit | RST_N 5 ns before an edge while the host's registers clear: no write to word 0; bits correct | 16 | bits | 16 (tt) | extracted column, schematic periphery |
| sa_offset_nominal | Sense amplifier offset with no mismatch (a balanced latch and load), 1.08 V, every corner; the planted fault sa_latch_width unbalances it | -5 to 5 | mV | 0.3505 (tt vdd=1.08); 1.189 (ss_cold vdd=1.08); 0.1305 (ff_hot vdd=1.08); 0.3395 (sf_cold vdd=1.08); -0.038 (fs_hot vdd=1.08) | extracted column |
| model_checks | The model's own checks over its run with the block figures of the corner: the bitline split at SAE at least the need (30 mV + 4 sigma of offset), and the word lines and ISO_N released and the first access admitted only once VDDP is up on the trickle header (DR-4) | at most 0 | count | 0 (tt vdd=1.08); 0 (ss_cold vdd=1.08); 0 (ff_hot vdd=1.08); 0 (sf_cold vdd=1.08); 0 (fs_hot vdd=1.08) | model, block simulations on the extracted column |
| input_setup | Setup of CEN, WEN, A and D against CLK rising at the pins, the worst over the pins and both data edges (benches/setup_hold.py, 10 ps bisection): what the macro asks of a host, at most 0.5 ns (2.5 % of the 20 ns cycle) | at most 0.5 | ns | 0.089 (tt); 0.146 (ss_cold); 0.071 (ff_hot); 0.117 (sf_cold); 0.12 (fs_hot) | schematic (kit cells) |
| input_hold | Hold of CEN, WEN, A and D after CLK rising at the pins, the worst over the pins and both data edges: the registers' clock passes a buffer inside the macro, so the host must hold its inputs this long; at most 0.5 ns | at most 0.5 | ns | 0.258 (tt); 0.398 (ss_cold); 0.197 (ff_hot); 0.346 (sf_cold); 0.331 (fs_hot) | schematic (kit cells) |

Margins, mean - 4 sigma over the same 30 samples (the goals of the specification):

| margin | corner | mean | sigma | mean - 4 sigma | limit |
|---|---|---|---|---|---|
| rnm | tt | 188 | 11.29 | 142.8 | 30 |
| rnm | ss_cold | 217.5 | 10.72 | 174.6 | 30 |
| rnm | ff_hot | 136.2 | 11.42 | 90.55 | 30 |
| rnm | sf_cold | 230.5 | 11.31 | 185.3 | 30 |
| rnm | fs_hot | 129.1 | 11.64 | 82.56 | 30 |
| wm | tt | 350.9 | 20.83 | 267.6 | 100 |
| wm | ss_cold | 296.7 | 20.96 | 212.8 | 100 |
| wm | ff_hot | 410.9 | 21.06 | 326.6 | 100 |
| wm | sf_cold | 261.4 | 21.33 | 176 | 100 |
| wm | fs_hot | 450.4 | 20.32 | 369.1 | 100 |
| hnm | tt | 387.1 | 7.641 | 356.6 | 50 |
| hnm | ss_cold | 329.1 | 7.857 | 297.7 | 50 |
| hnm | ff_hot | 309.7 | 8.093 | 277.3 | 50 |
| hnm | sf_cold | 366.3 | 10.11 | 325.9 | 50 |
| hnm | fs_hot | 298 | 8.532 | 263.8 | 50 |
<!-- end of the typed-out rows -->

The active current (row active_current) is measured alternating a write of 0xAAAA or 0x5555 (by
turns) to a word that holds 0 and a read of that word, at 50 MHz with 10 fF on each Q (the power
bench). Data in which every read returns ones over ones and every write flips its whole word draw
more than the 120 uA limit: a Q bit that keeps a 1 falls as the output latch opens and then
recharges its load (section 2, Output).

The rows function, wake_up, retention_vddp and wake_wl read "not measured" above because signoff
gives a row no figure when any of its runs stopped: in this run the function deck (then at trtol
20) stopped with "timestep too small" at ss_cold and ff_hot. Its three other runs read 512 of 512
bits, wake-up 45.35 (tt), 45.45 (sf_cold) and 45.43 ns (fs_hot) for PD falling 5 ns before a
rising edge of CLK (PD falling just after a rising edge adds up to one CLK period, so start the
first access on READY), VDDP where the retention starts 265.3, 324.8 and 91.6 mV (the `run.log`
and `post.log` of spec/macro_function in the run's folder); the deck is back at the default
truncation test, at which it ran through at all five corners before (design review P-4).

![the read and hold butterflies at the worst corner](butterfly_worst.png)

![retention VDDA and current against temperature](retention.png)

The drawn column, its blocks labelled:

![the drawn column](column.png)

## 6. Stability and start-up

The macro has no feedback amplifier: its sense amplifiers are clocked latches, and no block holds
a bias by feedback. Its blocks with feedback are latches (the bitcells, the sense amplifiers, the
registers and output latches), each set by its inputs before it is used; the benches start every
latch from a defined state (.ic during the operating point only) and then drive it through its
real inputs.

The one self-biased point is the array rail VDDA in retention: the array header turns off and
VDDA falls until the diode-connected PMOS DR carries the array's leakage. It has no zero-current
state (the diode conducts from VDDA = 0 upward), so it cannot stay at a wrong point.

Its start-up is the entry into retention and its recovery the wake-up, both in the function
bench at every corner (the CI run of 2026-12-26 18:02 UTC): after the writes and reads, PD rises, CLK stops and the macro
stays 500 ms in retention with nothing switching; VDDA falls onto its DC point and VDDP, which
floats, onto its own. The bench prints how far each still moves over the last 50 ms
(vret_drift_mv, vddp_drift_mv) and where the 200 ns of retention that the rows hold start:

| corner | VDDA at the DC point | VDDA drift, last 50 ms | VDDP at the DC point | VDDP drift, last 50 ms | PD falling to READY |
|---|---|---|---|---|---|
| tt | 1065.4 mV | 0.0000 mV | 265.3 mV | 0.0016 mV | 45.35 ns |
| ss_cold | not in this run | | | | |
| ff_hot | not in this run | | | | |
| sf_cold | 946.2 mV | 0.0002 mV | 324.8 mV | 0.0046 mV | 45.45 ns |
| fs_hot | 785.4 mV | 0.0000 mV | 91.6 mV | 0.0000 mV | 45.43 ns |

PD falling to READY is for PD falling 5 ns before a rising edge of CLK, as in the function bench.
The synchroniser samples PD on rising edges, so PD falling just after a rising edge adds up to one
CLK period: start the first access on READY, not on a fixed time after PD falls.

At ss_cold and ff_hot the function deck of this run (then at trtol 20) stopped with "timestep
too small" in its first phase (section 7); at the default truncation test, the deck as it stands,
the CI run of 2026-12-26 06:30 UTC and the runs of 06:41 to 08:37 UTC ran through at all five
corners with 512 of 512 bits, VDDA drifting at most 0.0031 mV over the last 50 ms and VDDP at
ss_cold 410.7 mV, its DC point (design review P-4).

At wake-up, PD falling turns the array header HA and the trickle header HPT on at once: VDDA
returns to VDD through HA and VDDP ramps on HPT; the main header HP turns on at the edge where the
synchroniser shows PD = 0 and the word lines are released one edge later. The highest word-line
voltage from PD falling to the first read (row wake_wl) and the 16 words read back after the wake
(row function) are its check. The sense amplifiers' latches, the registers and the output
latches start from a defined state at every access (precharge, reset or the clock), and the
model's own check (row model_checks) confirms at every corner that VDDP is up on the trickle
header before the word lines are released.

![wake-up](wakeup.png)

The plot is the slowest wake-up of the three corners that ran through in the CI run of 2026-12-26 18:02 UTC.

## 7. What stays open

Every figure not met stands in the project's list of open items (signoff/pending), which CI
prints; in short:

- **Hot retention current** (stretch row retention_current_hot, 2000 nA at ff_hot): 4720 nA in the CI run of 2026-12-26 18:02 UTC, unmet. A
  split of it shows the always-on kit cells (sequencer, output latches, the power gate's drivers)
  alone drawing 2078 nA at ff_hot 125 C; three attempts on the headers and the retention diode
  reached 4346 nA at best, for half the hold margin, and were not adopted (design failures, "Hot
  retention current over its 2000 nA stretch").
- **Access in 3 ns** (stretch row access_time_3ns): missed at ss_cold (3.063 ns at -40 C, 3.223 ns
  at 125 C), met at the other eight conditions.
- **Bitcell area**: the drawn cell is 3.94 x 1.155 um (4.55 um2 as pitched), 1.64 times the
  sizing program's estimate; three cells were drawn, each dimension set by a rule of the kit's
  logic deck (sizing report, "Drawn area").
- **Function rows at ss_cold and ff_hot in this run**: the function deck ran at trtol 20 there and
  stopped with "timestep too small" (ss_cold 672 ns in, at the CEN pin driver's inner node), so
  the rows function, wake_up, retention_vddp and wake_wl have figures at tt, sf_cold and fs_hot
  only in this run; the deck is back at the default truncation test, at which it ran through at
  all five corners before (section 6).
- **A planted fault not counted**: the trickle header drawn ten times too long fails the model's
  own checks at tt, ff_hot, sf_cold and fs_hot (its VDDP ramp takes 91 to 153 ns, past the word
  lines' release at 59.9 ns), but at ss_cold the model bench's VDDP deck stops with "timestep
  too small" under it, and signoff counts a crash as no catch.
- **CI time**: 85 minutes for `.ci/run` on a clean clone here, over the 60 asked (README, CI
  time).
- **View labels**: signoff's own table calls every whole-macro figure "on the schematic", as it
  labels any netlist with a schematic part; those figures come from the extracted column in all
  16 columns with the periphery as its schematic, as this document names them.
- Not simulated: the periphery's wiring outside the drawn column (the row decoder, the control
  block and the output latches are schematics with estimated loads); the output hold at 1.32 V
  only at one crossing of the ranges (ff, -40 C, above); the input setup and hold with ideal
  supplies (no VDDP droop).
