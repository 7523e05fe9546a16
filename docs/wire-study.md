Generated file: written by `python3 docs/wire_study.py write --wire1 /tmp/ci/main/build/signoff/pll --wire2 build/wire-study-test --out docs/wire-study.md`; do not edit, rerun it. Generator: docs/wire_study.py.

# Wire study: every bench at doubled wire loads (issue 7)

Wire loads are 0.15 fF x wire on every local net and 1 fF x wire on every net between blocks; wire = 1
is the corner grid, wire = 2 the study. Rows and limits are those of signoff/pll.toml and
signoff/pll.limits.toml in the tree the record was written from. Margin is in % of the limit:
(limit - value)/|limit| for a max, (value - limit)/|limit| for a min. A row with a limit of 0 gives
its count (or its value, where it has a unit), and a pass/fail row (at least 1, no unit, every value
0 or 1: the loop's lock) says met or fails; neither has a margin in %. A row is marked where at
wire = 2 it fails, is not measured, or keeps under 10 % of margin.

## The two runs

| | wire = 1 | wire = 2 |
|---|---|---|
| folder | `/tmp/ci/main/build/signoff/pll` | `build/wire-study-test` |
| command | `signoff run signoff/pll.toml` (a whole sign-off run) | `signoff sim signoff/pll.toml lockwin divider --at wire=2 -j 2 --out build/wire-study-test --corner tt` |
| commit | c2fed8f6a57eed981f12ef43991d63fd56f56a52 (HEAD of the git tree that holds the folder, read when the record was written) | d443029fd290f960768fe50855b6996d724aeed3 |
| tree | no uncommitted change to tracked files (read when the record was written) | 3 tracked files changed against it (Makefile, signoff/pending, signoff/pll.toml) |
| started | 2026-12-22 05:38:15 UTC (time of the folder's .signoff mark) | 2026-12-22 07:20:29 UTC |
| ended | 2026-12-22 06:10:19 UTC (time of report.json) | 2026-12-22 07:22:35 UTC |
| exit | verdict OPEN (report.json) | 0 (every row met) |
| wall, CPU | not recorded | 2.1 min wall, 3.1 CPU-min (signoff sim and every run it started) |
| scope | every row at its corners | benches lockwin, divider; corners tt |

## Detector reset paths (bench pfdcp, command.log at each corner)

As benches/pfdcp.py defines them: dead_ps, from the later input edge (phase +-1.9 ns) until the pump
has recovered and the detector accepts a new edge, the worse sign; reset_ps, the overlap at phase 0
(both up and dn currents at 90 % of full or more); linear_max_ns, the largest phase error within 10 %
of the mid-range slope; gain_err_pct, the worst gain error from 20 ps to 1.9 ns, both signs, the worse
of the lowest and highest pump code that the logic picks at the corner (code_lo, code_hi as printed).

| corner | dead_ps w1 | dead_ps w2 | reset_ps w1 | reset_ps w2 | linear_max_ns w1 | linear_max_ns w2 | gain_err_pct w1 | gain_err_pct w2 | codes w1 | codes w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 66.5 | not in this run | 25.75 | not in this run | 1.94 | not in this run | 0.819 | not in this run | 5, 6 | not in this run |
| ss | 87.75 | not in this run | 35.25 | not in this run | 1.92 | not in this run | 1.308 | not in this run | 7, 9 | not in this run |
| ss_cold | 74.25 | not in this run | 29.5 | not in this run | 1.93 | not in this run | 0.552 | not in this run | 5, 6 | not in this run |
| ff | 52.25 | not in this run | 20.75 | not in this run | 1.95 | not in this run | 1.015 | not in this run | 4, 5 | not in this run |
| ff_hot | 59.25 | not in this run | 25 | not in this run | 1.94 | not in this run | 1.249 | not in this run | 6, 7 | not in this run |

## Lock window: tau_ld - overlap (bench lockwin; bench model's detector and window stage)

lockwin's tau_ld_margin_min_ps and _max_ps: the leading pulse's width where the window reads out,
less the detector's overlap, the smaller and larger of the two signs. model's tau_ld_ps (its own
lock-window bisection) and overlap_ps (its detector run at the corner's code and vctrl); their
difference is computed here.

| corner | lockwin margin min w1 | w2 | lockwin margin max w1 | w2 | model tau_ld w1 | w2 | model overlap w1 | w2 | model tau_ld - overlap w1 | w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 62.7 | 60.4 | 62.8 | 60.4 | 97.1 | not in this run | 38.3 | not in this run | 58.8 | - |
| ss | 69.8 | not in this run | 69.9 | not in this run | 117.7 | not in this run | 50.5 | not in this run | 67.2 | - |
| ss_cold | 67.4 | not in this run | 67.5 | not in this run | 111.5 | not in this run | 43.4 | not in this run | 68.1 | - |
| ff | 60.4 | not in this run | 60.5 | not in this run | 90.2 | not in this run | 30.9 | not in this run | 59.3 | - |
| ff_hot | 62.8 | not in this run | 62.8 | not in this run | 94.5 | not in this run | 35.7 | not in this run | 58.8 | - |

## Every row: worst over its corners at wire = 1 and wire = 2

| Row | Limit | wire 1: worst | margin | wire 2: worst | margin | move | margin's move | mark |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V (range_low) | at most 4 GHz | 3.717 at ff | +7.1 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V (range_high) | at least 6 GHz | 6.2744 at ss | +4.6 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Least overlap of adjacent bands, in % of the narrower band (band_overlap) | at least 10 % | 12.359 at ss | +23.6 % | not in this run (benches lockwin, divider) | - | - | - |  |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest (dr8_div2_speed) | at least 1.15 | 1.5 at tt | +30.4 % | 1.5 at tt; only tt in this run | +30.4 % | +0 | +0.0 points |  |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) (static_phase_error) | at most 30 ps | 24.115 at ss_cold | +19.6 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain (ref_spur) | at most -35 dBc | -85.854 at ss_cold | +145.3 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_low) | at least 8 MHz | 10.729 at ss_cold | +34.1 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_high) | at most 25 MHz | 15.585 at tt | +37.7 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz (phase_margin) | at least 55 deg | 59.722 at ff_hot | +8.6 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Reference cycles from wake after a 10 us standby to lock-detect assertion (relock) | at most 100 cycles | 29 at ss_cold | +71.0 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise (random_jitter) | at most 5 ps | 1.4681 at ss | +70.6 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Power at 6 GHz, analog blocks and loaded buffer (power) | at most 12 mW | 1.7999 at tt | +85.0 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner (lock_typical) | at least 1 | 1 at tt | pass/fail: met | not in this run (benches lockwin, divider) | - | - | - |  |
| Closed transistor loop reaches and holds lock at 6 GHz (lock) | at least 1 | 1 at tt | pass/fail: met | not in this run (benches lockwin, divider) | - | - | - |  |
| Model against transistors on the response to a phase step (model_agreement) | at most 20 % | 11.222 at tt | +43.9 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop (det_jitter, stretch) | at most 1 ps | 0.16803 at tt | +83.2 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) (pfdcp_gain) | at most 10 % | 1.308 at ss | +86.9 % | not in this run (benches lockwin, divider) | - | - | - |  |
| Failed checks of the self-checking logic bench, loops closed around the model (logic_failures) | at most 0 | 0 at tt | count 0, limit 0 | not rerun: RTL in Icarus, no wire load (no_corners) | - | - | - |  |
| Cases run by the logic bench, the one where calibration can't succeed among them (logic_cases) | at least 6 | 21 at tt | +250.0 % | not rerun: RTL in Icarus, no wire load (no_corners) | - | - | - |  |
| Outputs unknown after reset, in Icarus (logic_reset_x) | at most 0 | 0 at tt | count 0, limit 0 | not rerun: RTL in Icarus, no wire load (no_corners) | - | - | - |  |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate (flow_setup) | at least 0 ns | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate (flow_hold) | at least 0 ns | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| Routing violations of the routed logic (flow_violations) | at most 0 | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| On-chip variation derate applied at sign-off timing of the logic (flow_derate) | at least 5 % | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs (dr1_lockwin_two_sided) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt; only tt in this run | count 0, limit 0 | +0 | count +0 |  |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered (dr2_dead_time) | at most 70 ps | 87.75 at ss | -25.4 % | not in this run (benches lockwin, divider) | - | - | - |  |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs (dr2_linear_range) | at least 1.9 ns | 1.92 at ss | +1.1 % | not in this run (benches lockwin, divider) | - | - | - |  |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring (dr5_div_modulus) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt; only tt in this run | count 0, limit 0 | +0 | count +0 |  |
| DR-6: first fdiv rise not exactly N ring cycles after reset release (dr6_div_first_edge) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt; only tt in this run | count 0, limit 0 | +0 | count +0 |  |
| C-3: targets 4, 5, 6 GHz x both directions whose band and code, picked at one temperature end, need vctrl outside 0.25-0.45 V (or cannot reach) at the other (c3_band_temp_misses) | at most 0 | not measured at ss, ff: not in that run: no value in its values.csv and no item in its report.json | - | not in this run (benches lockwin, divider) | - | - | - |  |
| C-3: least distance of the vctrl that a band picked at one temperature end needs at the other from the nearer edge of 0.25-0.45 V (negative outside) (c3_band_temp_margin) | at least 0 mV | not measured at ss, ff: not in that run: no value in its values.csv and no item in its report.json | - | not in this run (benches lockwin, divider) | - | - | - |  |

## Each analog row at each of its corners

### range_low (ring.f_low_ghz), at most 4 GHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.5101 | +37.2 % | not in this run | - | - |
| ss | 1.7142 | +57.1 % | not in this run | - | - |
| ss_cold | 1.7438 | +56.4 % | not in this run | - | - |
| ff | 3.717 | +7.1 % | not in this run | - | - |
| ff_hot | 3.4762 | +13.1 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### range_high (ring.f_high_ghz), at least 6 GHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 8.1166 | +35.3 % | not in this run | - | - |
| ss | 6.2744 | +4.6 % | not in this run | - | - |
| ss_cold | 7.1242 | +18.7 % | not in this run | - | - |
| ff | 10.277 | +71.3 % | not in this run | - | - |
| ff_hot | 8.7516 | +45.9 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### band_overlap (ring.overlap_min_pct), at least 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 44.171 | +341.7 % | not in this run | - | - |
| ss | 12.359 | +23.6 % | not in this run | - | - |
| ss_cold | 34.23 | +242.3 % | not in this run | - | - |
| ff | 66.209 | +562.1 % | not in this run | - | - |
| ff_hot | 54.422 | +444.2 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### dr8_div2_speed (divider.div2_speed_ratio), at least 1.15

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.5 | +30.4 % | 1.5 | +30.4 % | +0 |
| ss | 1.5 | +30.4 % | not in this run | - | - |
| ss_cold | 1.5 | +30.4 % | not in this run | - | - |
| ff | 1.5 | +30.4 % | not in this run | - | - |
| ff_hot | 1.5 | +30.4 % | not in this run | - | - |

wire 2: only tt in this run

### static_phase_error (spe.spe_max_ps), at most 30 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 18.39 | +38.7 % | not in this run | - | - |
| ss | 19.395 | +35.4 % | not in this run | - | - |
| ss_cold | 24.115 | +19.6 % | not in this run | - | - |
| ff | 15.707 | +47.6 % | not in this run | - | - |
| ff_hot | 13.415 | +55.3 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### ref_spur (spur.spur_dbc), at most -35 dBc

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | -86.762 | +147.9 % | not in this run | - | - |
| ss | -87.557 | +150.2 % | not in this run | - | - |
| ss_cold | -85.854 | +145.3 % | not in this run | - | - |
| ff | -88.712 | +153.5 % | not in this run | - | - |
| ff_hot | -87.358 | +149.6 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### bandwidth_low (model.bw_min_mhz), at least 8 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 11.3 | +41.3 % | not in this run | - | - |
| ss | 13.102 | +63.8 % | not in this run | - | - |
| ss_cold | 10.729 | +34.1 % | not in this run | - | - |
| ff | 12.48 | +56.0 % | not in this run | - | - |
| ff_hot | 11.313 | +41.4 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### bandwidth_high (model.bw_max_mhz), at most 25 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 15.585 | +37.7 % | not in this run | - | - |
| ss | 14.384 | +42.5 % | not in this run | - | - |
| ss_cold | 13.883 | +44.5 % | not in this run | - | - |
| ff | 14.789 | +40.8 % | not in this run | - | - |
| ff_hot | 14.811 | +40.8 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### phase_margin (model.pm_min_deg), at least 55 deg

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 62.069 | +12.9 % | not in this run | - | - |
| ss | 61.429 | +11.7 % | not in this run | - | - |
| ss_cold | 61.68 | +12.1 % | not in this run | - | - |
| ff | 60.446 | +9.9 % | not in this run | - | - |
| ff_hot | 59.722 | +8.6 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### relock (model.relock_cycles), at most 100 cycles

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 26 | +74.0 % | not in this run | - | - |
| ss | 28 | +72.0 % | not in this run | - | - |
| ss_cold | 29 | +71.0 % | not in this run | - | - |
| ff | 26 | +74.0 % | not in this run | - | - |
| ff_hot | 26 | +74.0 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### random_jitter (model.rj_ps), at most 5 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.3539 | +72.9 % | not in this run | - | - |
| ss | 1.4681 | +70.6 % | not in this run | - | - |
| ss_cold | 1.3783 | +72.4 % | not in this run | - | - |
| ff | 1.1853 | +76.3 % | not in this run | - | - |
| ff_hot | 1.1383 | +77.2 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### power (power.power_mw), at most 12 mW

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.7999 | +85.0 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### lock_typical (loop.locked), at least 1

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1 | pass/fail: met | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### lock (loop.locked), at least 1

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1 | pass/fail: met | not in this run | - | - |
| ss | 1 | pass/fail: met | not in this run | - | - |
| ff | 1 | pass/fail: met | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### model_agreement (loop.model_err_pct), at most 20 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 11.222 | +43.9 % | not in this run | - | - |
| ss | 3.365 | +83.2 % | not in this run | - | - |
| ff | 10.061 | +49.7 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### det_jitter (loop.djcc_pp_ps), at most 1 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.16803 | +83.2 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### pfdcp_gain (pfdcp.gain_err_pct), at most 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.819 | +91.8 % | not in this run | - | - |
| ss | 1.308 | +86.9 % | not in this run | - | - |
| ss_cold | 0.552 | +94.5 % | not in this run | - | - |
| ff | 1.015 | +89.8 % | not in this run | - | - |
| ff_hot | 1.249 | +87.5 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### dr1_lockwin_two_sided (lockwin.errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss | 0 | count 0, limit 0 | not in this run | - | - |
| ss_cold | 0 | count 0, limit 0 | not in this run | - | - |
| ff | 0 | count 0, limit 0 | not in this run | - | - |
| ff_hot | 0 | count 0, limit 0 | not in this run | - | - |

wire 2: only tt in this run

### dr2_dead_time (pfdcp.dead_ps), at most 70 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 66.5 | +5.0 % | not in this run | - | - |
| ss | 87.75 | -25.4 % | not in this run | - | - |
| ss_cold | 74.25 | -6.1 % | not in this run | - | - |
| ff | 52.25 | +25.4 % | not in this run | - | - |
| ff_hot | 59.25 | +15.4 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### dr2_linear_range (pfdcp.linear_max_ns), at least 1.9 ns

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.94 | +2.1 % | not in this run | - | - |
| ss | 1.92 | +1.1 % | not in this run | - | - |
| ss_cold | 1.93 | +1.6 % | not in this run | - | - |
| ff | 1.95 | +2.6 % | not in this run | - | - |
| ff_hot | 1.94 | +2.1 % | not in this run | - | - |

wire 2: not in this run (benches lockwin, divider)

### dr5_div_modulus (divider.div_errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss | 0 | count 0, limit 0 | not in this run | - | - |
| ss_cold | 0 | count 0, limit 0 | not in this run | - | - |
| ff | 0 | count 0, limit 0 | not in this run | - | - |
| ff_hot | 0 | count 0, limit 0 | not in this run | - | - |

wire 2: only tt in this run

### dr6_div_first_edge (divider.first_edge_errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss | 0 | count 0, limit 0 | not in this run | - | - |
| ss_cold | 0 | count 0, limit 0 | not in this run | - | - |
| ff | 0 | count 0, limit 0 | not in this run | - | - |
| ff_hot | 0 | count 0, limit 0 | not in this run | - | - |

wire 2: only tt in this run

### c3_band_temp_misses (bandtemp.c3_misses), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | missing | - | not in this run | - | - |
| ff | missing | - | not in this run | - | - |

wire 1: not measured at ss, ff: not in that run: no value in its values.csv and no item in its report.json; wire 2: not in this run (benches lockwin, divider)

### c3_band_temp_margin (bandtemp.c3_vmargin_mv), at least 0 mV

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | missing | - | not in this run | - | - |
| ff | missing | - | not in this run | - | - |

wire 1: not measured at ss, ff: not in that run: no value in its values.csv and no item in its report.json; wire 2: not in this run (benches lockwin, divider)

## Bench runs at wire = 2

Each run's figures (lines 'name = number' of its command.log) and its wall minutes from file times
(header.spice, written as the run starts, to the last write of command.log); '-' is outside the run.

| bench | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| loop | - | - | - | - | - |
| spe | - | - | - | - | - |
| model | - | - | - | - | - |
| ring | - | - | - | - | - |
| bandtemp | - | - | - | - | - |
| pfdcp | - | - | - | - | - |
| spur | - | - | - | - | - |
| lockwin | ok: 3 figures, 1.0 min | - | - | - | - |
| divider | ok: 7 figures, 2.1 min | - | - | - | - |
| power | - | - | - | - | - |
| logic | not rerun: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on |  |  |  |  |

## What could not be read or run

- wire = 1: bandtemp at ss: no run folder /tmp/ci/main/build/signoff/pll/spec/bandtemp/ss
- wire = 1: bandtemp at ff: no run folder /tmp/ci/main/build/signoff/pll/spec/bandtemp/ff
- wire = 1: row c3_band_temp_misses not measured at ss, ff: not in that run: no value in its values.csv and no item in its report.json
- wire = 1: row c3_band_temp_margin not measured at ss, ff: not in that run: no value in its values.csv and no item in its report.json
