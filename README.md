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
**schematic** = xschem leaves and SPICE upper levels with estimated wire loads; **model** = the
real-number model. The table below is typed out by `scripts/datasheet.py` from one CI run's
`spec/values.csv` (the CI run of 2026-12-26 18:02 UTC, `.ci/run` on a clean clone with an empty HOME), the same table as the datasheet's section 5: every row of the
specification and of the project's own, its limit, its figure at each condition and its view.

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
recharges its load (the datasheet, section 2, Output).

The rows function, wake_up, retention_vddp and wake_wl read "not measured" above because signoff
gives a row no figure when any of its runs stopped: in this run the function deck (then at trtol
20) stopped with "timestep too small" at ss_cold and ff_hot. Its three other runs read 512 of 512
bits, wake-up 45.35 (tt), 45.45 (sf_cold) and 45.43 ns (fs_hot) for PD falling 5 ns before a
rising edge of CLK (PD falling just after a rising edge adds up to one CLK period, so start the
first access on READY), VDDP where the retention starts 265.3, 324.8 and 91.6 mV (the `run.log`
and `post.log` of spec/macro_function in the run's folder); the deck is back at the default
truncation test, at which it ran through at all five corners before (design review P-4).

VDDP's droop in an access (a budget of the plan, 3 % = 32.4 mV, printed by the access bench, not
a row): 15.4 to 26.4 mV over the ten conditions, CI 18:02.

Stretch rows (they gate nothing): access_time_3ns missed at ss_cold (3.063 ns at -40 C, 3.223 ns at 125 C), met at
the other eight conditions; retention_current_hot 4720 nA at ff_hot
against 2000 nA, out of reach: the always-on kit cells alone draw 2078 nA there (design review
R7; Design failures, "Hot retention current over its 2000 nA stretch"); both extracted, CI 18:02.

The drawn column (`signoff run signoff/column.toml`, CI 18:02): kit DRC clean, LVS match for the
column and the bitcell, column_function 8 of 8 at the five corners on the extracted column at
1.08 V, the planted layout fault caught: SIGNOFF PASS. The bitcell is 3.94 x 1.155 um (4.55 um2
as pitched; signoff's bitcell.area_um2 7.59 is its bounding box with the shared edges), against
the GP's 2.78 um2 (doc/sizing.md; the first drawn cell was 3.85 x 1.465 um, 5.64 um2); the
column is 3.94 x 47.40 um (column.area_um2 203.99). BL and BLB carry 12.72 and 12.88 fF of wiring
(the sum of the coupling capacitors on each net in signoff's extracted column, 2026-12-26
04:54 UTC; 12.70 and 14.44 fF by the same sum before the redraw). The project's own rule script
(`make kit-rules`): LU.b 9.63 um at most (limit 20), no wide-metal spacing error. `make dr12`:
two abutted columns keep DIN and SO one net a column.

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

Limits are by count: a bench's `minutes` in `signoff/*.toml` is only a guard against a hung run,
at least twice its slowest run seen in any CI (design review DR-17). The plan budgets CI at 45
minutes on 8 cores (design review DR-11) and the review of the CI asks for 60 on this machine, so
that a machine 1.5 times slower still lands within 120. **Not met**: `.ci/run` on a clean clone took 85 minutes (CI 18:02: 590.7 CPU minutes, 8
cores), and it ended with SIGNOFF FAIL for cupram on two items, both listed in
`signoff/pending` since: the function deck, then at trtol 20, stopped with "timestep too small"
at ss_cold and ff_hot (it is back at the default truncation test, at which it ran through at all
five corners before), and the planted fault hpt_length was caught at four corners but crashed
the model's VDDP deck at ss_cold. signoff/column.toml: SIGNOFF PASS.

Each bench's runs in that CI (`python3 scripts/ci_times.py` on its run folder: a run's minutes
run from its deck's first file to its last log, so under a full machine they are wall time, a
little more than the run's CPU time; the planted faults' reruns, under the run's faults/ folder,
are not in it; macro_function's five runs include the two that stopped early at ss_cold and ff_hot):

| bench | runs | minutes a run, slowest | minutes summed | guard (minutes) |
|---|---|---|---|---|
| macro_function | 5 | 51.7 | 212.4 | 180 |
| access | 10 | 16.6 | 146.2 | 60 |
| hold_margin | 150 | 0.8 | 82.9 | 5 |
| power | 2 | 17.6 | 34.5 | 90 |
| model | 5 | 6.9 | 29.4 | 20 |
| setup_hold | 5 | 9.5 | 25.7 | 30 |
| reset_write | 1 | 16.2 | 16.2 | 60 |
| sa_offset | 35 | 0.4 | 11.0 | 30 |
| model_rules | 5 | 1.5 | 6.8 | 10 |
| entry_edge | 1 | 6.4 | 6.4 | 30 |
| reset_admit | 1 | 6.2 | 6.2 | 30 |
| write_margin | 150 | 0.0 | 3.6 | 30 |
| read_margin | 150 | 0.0 | 3.2 | 30 |
| seq_flow | 1 | 1.1 | 1.1 | 10 |
| read_current | 30 | 0.0 | 0.2 | 30 |
| seq_reset | 1 | 0.0 | 0.0 | 2 |
| seq_bench | 1 | 0.0 | 0.0 | 2 |
| all | 553 | | 585.9 | |

The cuts since the CI of 2026-12-26 06:30 UTC (80 minutes, about 550 CPU minutes), each measured
on a bench at one corner against the form before it, every figure within the convergence
check's 0.3 % (Design failures, "CI over its 60 minutes"; each deck's header gives its check):

| cut | measured | CPU saved |
|---|---|---|
| access deck: six read histories and two writes in 19 CLK edges, 382 ns in place of 522 | tt, both temperatures | about a quarter of the deck |
| access deck: 1 ns maximum step in place of 200 ps (the truncation test sets the step at the edges) | tt -40 C, ss_cold 125 C: every figure within 0.19 % | 21 % fewer time points |
| .ic on one node of each storage pair (306 in place of 612) | the access deck's operating point: 287 Newton iterations and 38 s in place of 508 and 88 s | about 0.8 CPU minute a whole-macro run |
| hold bench: 261 DC points in place of 461 | 12 samples at sf_cold and ss_cold: vret within 0.006 mV, hnm within 0.071 mV | 35 % fewer Newton iterations a sample |
| function deck at trtol 20, **taken back** | tt: 512 bits both, t_wake within 0.02 %; in CI 18:02 it stopped at ss_cold and ff_hot | (53.4 to 39.6 CPU minutes at tt) |
| power deck at trtol 20 | tt: active current within 0.14 %, retention the same | 22.0 to 16.9 |
| design-review decks at trtol 20 | tt: the same bits | 8.6 to 6.6, 20.2 to 14.7, 7.7 to 5.8 |
| the model's own checks as a bench of their own (model_rules, no transistor read) | its planted fault reruns about 1.3 CPU minutes a corner, not the whole comparison | about 15 |

What bounds it: the function row at five corners (about 50 minutes a run on a full machine at
the default truncation test, 260 CPU minutes) and the access rows at ten conditions (146) take
about 400 of the 480 CPU minutes that 8 cores give in an hour before any other bench runs; the
hold bench's 150 samples take 83, the power bench 35, the model 36 with its own checks, the
setup and hold bench 26. Every cut above keeps every row, corner, sample and read history. Not
yet tried: ordering the configuration's benches so that the long single runs start first (in CI
18:02 reset_write, 16 minutes, started last and ran alone at the end). `ci_time` stays in
`signoff/pending` with this run's figure.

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
