* cupram: the solver options of every whole-macro deck (benches/macro_function.sp, access.sp,
* entry_edge.sp, reset_write.sp, reset_admit.sp, power.sp, power_split.sp), one set included by each, after the
* configuration's [spice] options (reltol 1e-3, gear integration); its reltol overrides theirs.
* klu          KLU in place of Sparse: about three times faster on the macro's 4000 PSP devices
*              (28 against 60 to 160 ms an iteration, first whole-macro runs).
* reltol 1e-4  at the default 1e-3 the whole-macro transients stopped with "timestep too small"
*              (the function bench at tt, sf_cold and ff_hot, the access bench at five of its ten
*              conditions, CI of 2026-12-25 19:17 UTC; the access bench at tt 1.08 V -40 C again by
*              hand, 512 ns in), and at ff_hot accepted a step in which unselected cells flipped.
*              A reltol of 1e-4 with the truncation test kept at 1e-3's level (trtol 70) still
*              stopped (the function bench at tt, 652 ns in) and gave access times 2.7 % longer
*              than reltol 1e-4 alone (tt 1.08 V -40 C): the step size, not the Newton test, is
*              what these decks need (Design failures, "One set of solver options").
* abstol 1e-10 0.1 nA: the currents these decks resolve are microamperes; with the default
*              1 pA the function and reset_write decks stopped as SAE fired.
* No rshunt: the 1 Tohm shunts from every node to ground that the function, access and hold decks
*              carried at reltol 1e-3 add a leakage the circuit does not have (they lowered the
*              retention VDDA by about 29 mV at tt in the hold bench). With reltol 1e-4 and every
*              storage pair started by .ic the access deck at tt 1.08 V -40 C ran through without
*              them, every figure within 0.01 % of the run with them.
* Convergence check (access deck at tt 1.08 V -40 C, extracted column, by hand on signoff's run
* deck, 2026-12-25, both runs with the deck's earlier rshunt and gmin): with a fifth of the
* maximum step (40 ps against 200 ps) every row's figure
* moved by under 0.3 % (t_access 2.4638 against 2.4636 ns, split 224.35 against 224.91 mV,
* need-to-SAE 0.1141 ns both, 96 of 96 bits both); gmin 1e-10 (which the access deck used to
* carry) moved none by over 0.25 % and is left out.
* The same check on the other decks at tt (signoff sim ... --corner tt, 2026-12-26 05:38 to
* 07:10 UTC, extracted column, these options, on a copy with a fifth of every maximum step and
* of every breakpoint spacing, against the decks as committed then, 5 ms of settling):
*   macro_function  512 of 512 bits both; t_wake 45.339 against 45.340 ns, i_wake_peak 2.6768
*                   against 2.6748 mA (0.07 %), wl_wake_max 3.3163 mV, vret 1065.4 mV and
*                   vddp_ret 292.66 mV both;
*   power           active 114.817 against 114.902 uA (0.07 %), retention 18.0458 against
*                   18.0456 nA;
*   entry_edge, reset_write, reset_admit   16, 256 and 16 bits, the same at both;
*   power_split     VDD pin 104.46 against 104.49 uA, every block's share within 0.3 % (the
*                   sense amplifiers' 14.021 against 13.980 uA the most).
* trtol: the default (7) here, and in the access deck, whose rows are times (there trtol 20 moved
* word-line crossings by up to 12.8 ps), and in the function deck (at trtol 20 it stopped with
* "timestep too small" at ss_cold and ff_hot in CI). The power and design-review decks add trtol 20
* after this file, each with its own check in its header: 23 to 27 % less CPU at tt, the same
* bits, the active current within 0.14 %.
* trap in place of gear: 24 % fewer Newton iterations, but the function bench stopped in its
* settling ("timestep too small" at the CEN pin's driver); not taken (Design failures, "CI over
* its 45 minutes").
.option klu reltol=1e-4 abstol=1e-10
