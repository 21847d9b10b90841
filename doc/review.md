# Review table

Each finding of the design review of the plan (DR1 to DR9), the run or test that shows it fixed, and
what is still open. Figures are from the schematic (xschem netlists with estimated wire loads; no
block is drawn yet), from the sign-off run `signoff run signoff/ulu_fold.toml` of 2026-12-24 unless
another run is named. An item still open stands on `signoff/pending` under the key named here.
The second review's cases are in doc/design_review.rst.

| finding | run or test that shows it | result (schematic) | state |
|---|---|---|---|
| DR1 gain chain short | `make block B=gm_split CORNER=tt` (RF current split at 5.8 GHz, gm + quad); `mix_typical` row (mixer bench, tt) | mixer gain 10.80 dB at code 1000, tt (row >= 8 dB met); the split loses 4.97 dB to dp and the common-source nodes against the 1.9 dB budget: the gain is met by a higher Gm (1.2 mA a side at code 1000), the node capacitance is to be cut in layout | gain fixed; split budget open (`dr1_rf_split`) |
| DR2 trim range leaned the wrong way | `make sweep CORNER=tt` (doc/gain_vs_code_tt.md), `make sweep CORNER=ss`, `CORNER=ff` (doc/gain_vs_code_ss.md, doc/gain_vs_code_ff.md); gain_trimmed row at every corner; tests/search.test (clamp at 0000 and 1111, range_end) | igm = I_u (12 + code): tt 10 dB point at 0101 (9.99 dB), span -1.82/+2.17 dB, largest step 0.43 dB (0000 to 0001) against 0.45 dB; ss (27 C, 1.2 V) 7.78 to 11.83 dB, largest step 0.43 dB; ff 9.03 to 12.74 dB, largest step 0.41 dB; trimmed codes 0101 (tt), 0110 (ss), 0011 (ff), none at an end | fixed on the schematic; the extracted tt 10 dB point waits for the layout (`core_layout`, `extracted_trim`) |
| DR3 LO phase could not be held | cmfb bench (gp, gn driven through 25 ohm at the bias +-0.3 V): prints pm_deg_balanced, pm_deg_phase_a, pm_deg_phase_b; nf bench prints nf_dsb_db_phase_a and _phase_b | tt: 88.2 / 87.0 / 87.0 deg; ff_cold: 69.1 / 69.4 / 69.4 deg (the states differ); nf 15.21 dB in each phase at tt | fixed |
| DR4 quad DC fell at cold | trim bench prints quad_min_ma (lowest quad-side current over the -20 dBm window); compression row at ss_cold | quad_min_ma 0.055 (tt), 0.057 (ss_hot), 0.033 (ss_cold), 0.060 mA (ff_cold): no switch side cuts off; compression -0.25 dB at ss_cold, -0.29 dB worst (ss_hot), row >= -1 dB met; quad sinks 0.60 mA a side at every corner from the temperature-flat branch (bias_op) | fixed |
| DR5 headroom at 1.08 V | `make op CORNER=tt` (core_op: every sink, pair, switch and load); `make block B=held_op CORNER=ss_cold` (balanced and phase A, code 1000, above every trimmed code); gain_after_trim at ss_cold | tt, code 1000: gm pair Vds 0.471 V, gm sink 0.225 V (vdsat 0.214), gm load 0.504 V, switch 0.487 V, quad sink 0.234 V, IF load 0.478 V, all inside their budgets; ss_cold: gm sink 0.142 V (in triode, the gm branch carries 0.755 mA of the 1.2 mA asked), quad sink 0.146 V against 0.2 V, cmfb pair 0.104 V against 0.15 V; gain_after_trim 9.01 dB at ss_cold (row met) | tt met; ss_cold open (`dr5_sink_headroom`) |
| DR6 CMFB margin | cmfb bench, every corner, every LO state | worst state 87.0 (tt), 123.3 (ss_hot), 86.0 (ss_cold), 69.1 deg (ff_cold) against 55 deg | fixed; the loop gain at ss_hot is low (`cmfb_ss_hot_error`) |
| DR7 early-stopped transient accepted | tests/rawfile.test and tests/measure.test: a well-formed raw file that ends early and a truncated one (must fail), a coarse step (refused), a log with 'timestep too small' (refused), a sine of known amplitude on an even and a variable step | `tclsh tests/all.tcl` | fixed |
| DR8 search and hold conditions coincide | tests/trim.test (header rewrite of .temp and vdd, refusals on a missing, doubled or option-set line); the trim bench prints search_temp_c, search_vdd_v, hold_temp_c, hold_vdd_v | ss_hot: search 27 C / 1.2 V, hold 85 C / 1.08 V, code 0110 and gain_trimmed 9.908 dB as at ss_cold (hold -40 C / 1.08 V); gain_db 8.983 dB (ss_hot) against 9.014 dB (ss_cold) | fixed |
| DR9 CI time | `.ci/run` prints each bench's run time (`.ci/bench_times.py`) | clean-clone `.ci/run` of 2026-12-24 (8 cores): whole-mixer transient (mixer bench) 6.3 to 9.9 s a corner, longest single trim run 10.0 s, against 30 s schematic; whole CI 114 s | fixed for the schematic; the extracted budget (60 s) waits for the layout |
