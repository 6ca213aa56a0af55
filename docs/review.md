# Design review table

The cupram design review of the plan (its findings DR-1 to DR-8) asked for a test or a run
beside each finding that shows the failing case does not happen. This table names that run and
its figure, or the open item in `signoff/pending` that says why not yet. All figures are
schematic. "CI" means `signoff run signoff/cupram.toml` (`make test`), which runs each named
bench at every corner its rows ask for; the figures quoted here come from the single runs named
beside them.

| id | finding | test or run | figure | status |
|---|---|---|---|---|
| DR-1 | cell sized at corners where the margins do not bind | `make size`: samples and constraints at ss_cold, sf_cold, ff_hot, fs_hot, all 1.08 V, hold margin at each corner's own retention VDDA; the sized cell checked with 30 samples (seed 2002) at all five corners (`sizing/result.toml` [check]); the sign-off margin benches with 30 samples: `signoff sim signoff/cupram.toml read_margin --corner C --samples 30` (and write_margin, hold_margin) | mean - 4 sigma (result.toml check), rnm / wm / hnm mV: tt 142.8 / 257.7 / 372.1; ss_cold 171.1 / 201.6 / 345.1; ff_hot 90.5 / 318.0 / 276.1; sf_cold 184.1 / 167.3 / 355.0; fs_hot 84.1 / 361.1 / 260.9. Sign-off benches: rnm 144.1 (tt), 173.6 (ss_cold), 84.5 (fs_hot), 185.7 (sf_cold), 90.9 (ff_hot); wm 242.5 (tt), 190.0 (ss_cold), 347.9 (fs_hot), 153.3 (sf_cold), 304.3 (ff_hot); hnm 372.5 (tt), 297.0 (ss_cold), 287.9 (ff_hot), 324.6 (sf_cold, committed deck), 260.2 (fs_hot); tt, ss_cold, ff_hot and fs_hot from runs of the hold deck before its supply ramp (tt also before its rshunt). The GP's active constraints are rnm at ff_hot and wm at sf_cold | met at all five corners |
| DR-2 | guard band thinner than the 30-sample estimate's error | `sizing/result.toml` [targets]: target = limit + q_wc + 2 standard errors of a 30-sample mean - 4 s (0.556 sigma each); sigma root-sum-square over the six devices with the kit's VTH and mobility terms, scaled by a 30-sample run at the optimum | e.g. rnm ff_hot 30 + 30.5 + 17.3 = 77.8 mV (active); wm sf_cold 100 + 30.5 + 28.9 = 159.4 mV (active); every hnm target 62 to 64 mV against model figures of 265 to 367 mV | met at the optimum; the 15 goals are judged in CI |
| DR-3 | periphery header sized for wake, not for active current | access bench (`signoff sim signoff/cupram.toml access --corner C --at vdd=1.08 --at temp=T`) prints vddp_droop_mv; the function bench prints i_wake_peak_ma (peak VDD current from PD falling to READY) | droop 26.0 to 35.2 mV over nine of the ten conditions (worst fs_hot 125 C 35.2, tt 125 C 33.9, against the plan's 3 %, 32.4 mV; ff_hot 125 C not run), from runs of the access deck before its rshunt and gmin options; access time met at all nine (worst 3.145 ns, ss_cold 125 C). Wake: i_wake_peak_ma 3.46 at tt (`macro_function --corner tt`, run without rshunt), the whole VDD pin with CLK running, not the trickle header's in-rush alone | droop over the plan's budget at 125 C: open item `vddp_droop` in pending |
| DR-4 | word lines and write driver not held by the always-on domain during wake | function bench: wl_wake_max_mv, the highest word-line voltage from PD falling to the first read edge, at every corner in CI | 2.41 mV at tt (`signoff sim signoff/cupram.toml macro_function --corner tt`, before rshunt), 3.46 mV at fs_hot, 2.7 mV at ss_cold, 3.8 mV at ff_hot, 2.5 mV at sf_cold (earlier forms of the deck, up to the first read after wake) | own row `wake_wl` (at most 100 mV) at tt; the other corners wait for the function bench (`cupram:spec:function` in pending) |
| DR-5 | power-down entry and READY on the same edge | `entry_edge` bench (row `entry_edge`): a write on the entry edge N, WLOFF at N+1, headers off at N+2, wake, read back | 16 of 16 bits at tt (`signoff sim signoff/cupram.toml entry_edge --corner tt`, sized cell) | met |
| DR-6 | reset cuts a write; register reset reads as "write word 0" | `reset_write` bench (row `reset_write`): RST_N falls 0.5 ns after a write edge, every word read back; `reset_admit` bench (row `reset_admit`): RST_N 5 ns before an edge while the host's registers clear | reset_write 256 of 256 bits at tt (first-cut cell; with the sized cell in CI); reset_admit 16 of 16 at tt (sized cell) | met at tt |
| DR-7 | retention voltage too low at the fast-NMOS hot corner | hold bench prints vret_mv beside hnm_mv at every corner (CI); `sizing/result.toml` [check] vret at five corners; function and power benches print VDDA at the whole macro's retention point | hold bench, 30 samples, vret range: tt 907 to 950, ss_cold 736 to 764, ff_hot 831 to 859, sf_cold 859 to 886, fs_hot 761 to 786 mV (hnm mean - 4 sigma 372.5, 297.0, 287.9, 324.6, 260.2 mV); result.toml vret means: tt 959.6, ss_cold 843.1, ff_hot 858.2, sf_cold 934.4, fs_hot 785.0 mV; whole macro at tt: 1060.5 mV (function bench) and 1060.6 mV (power bench). The whole macro's VDDA sits 100 mV above the hold bench's array at tt; not traced yet (the hold bench's lower VDDA is the harder case for the hold margin) | met where run |
| DR-8 | access model and budget add up a path the circuit does not use | the model is not built; the split at SAE is checked by the own row `sense_margin` (split less 4 sigma of SA offset at least 30 mV, every corner, 1.08 V, -40 and 125 C) | sense margin 387 to 946 mV over nine conditions (access bench, sigma 14.1 mV, the worst of ten sa_offset runs of 30 samples) | model: pending (`model`, `cupram:spec:model_agreement`) |
